# ------------------------------------------------------------------
# rl_2k.tcl   R_L = 2 kOhm, reference otherwise
# ------------------------------------------------------------------

set spec {
    vdd          1.8
    rload        2e3
    vload        0.9
    cload        10e-12
    beta         1
    ibias        10e-6
    supply_range 0.1
    limits       tests/cases/specs/rl_2k.limits.toml
    expect       sized
}
