# ------------------------------------------------------------------
# mid_8m.tcl   8 MHz and 70 deg on a light load
# ------------------------------------------------------------------

set spec {
    vdd          1.8
    rload        20e3
    vload        0.9
    cload        5e-12
    beta         1
    ibias        10e-6
    supply_range 0.1
    limits       tests/cases/specs/mid_8m.limits.toml
    expect       sized
}
