# ------------------------------------------------------------------
# heavy_slow.tcl   30 pF at 2 MHz and 75 deg
# ------------------------------------------------------------------

set spec {
    vdd          1.8
    rload        20e3
    vload        0.9
    cload        30e-12
    beta         1
    ibias        10e-6
    supply_range 0.1
    limits       tests/cases/specs/heavy_slow.limits.toml
    expect       sized
}
