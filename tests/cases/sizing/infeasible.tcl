# ------------------------------------------------------------------
# infeasible.tcl   reference load at C_L = 1 nF, for sizing.test
# ------------------------------------------------------------------

set spec {
    vdd          1.8
    rload        10e3
    vload        0.9
    cload        1e-9
    beta         1
    ibias        10e-6
    supply_range 0.1
    limits       signoff/opamp.limits.toml
}
