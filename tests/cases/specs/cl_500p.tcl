# ------------------------------------------------------------------
# cl_500p.tcl   C_L = 500 pF at 12 MHz, infeasible
# ------------------------------------------------------------------

set spec {
    vdd          1.8
    rload        10e3
    vload        0.9
    cload        500e-12
    beta         1
    ibias        10e-6
    supply_range 0.1
    limits       tests/cases/specs/cl_500p.limits.toml
    expect       infeasible
}
