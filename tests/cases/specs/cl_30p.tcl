# ------------------------------------------------------------------
# cl_30p.tcl   C_L = 30 pF at the reference GBW
# ------------------------------------------------------------------

set spec {
    vdd          1.8
    rload        10e3
    vload        0.9
    cload        30e-12
    beta         1
    ibias        10e-6
    supply_range 0.1
    limits       tests/cases/specs/cl_30p.limits.toml
    expect       sized
}
