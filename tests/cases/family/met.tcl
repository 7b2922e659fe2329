# ------------------------------------------------------------------
# met.tcl   member with the reference rows, for family.test
# ------------------------------------------------------------------

set spec {
    vdd          1.8
    rload        10e3
    vload        0.9
    cload        10e-12
    beta         1
    ibias        10e-6
    supply_range 0.1
    limits       signoff/opamp.limits.toml
    expect       sized
}
