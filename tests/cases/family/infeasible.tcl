# ------------------------------------------------------------------
# infeasible.tcl   member meant to stop as infeasible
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
    expect       infeasible
}
