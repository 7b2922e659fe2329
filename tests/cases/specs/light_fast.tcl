# ------------------------------------------------------------------
# light_fast.tcl   light load at 12 MHz
# ------------------------------------------------------------------

set spec {
    vdd          1.8
    rload        50e3
    vload        0.9
    cload        2e-12
    beta         1
    ibias        10e-6
    supply_range 0.1
    limits       tests/cases/specs/light_fast.limits.toml
    expect       sized
}
