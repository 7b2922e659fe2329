# ------------------------------------------------------------------
# alpha.tcl   member for member.test: 20 kOhm and 5 pF
# ------------------------------------------------------------------

set spec {
    vdd          1.8
    rload        20e3
    vload        0.9
    cload        5e-12
    beta         1
    ibias        10e-6
    supply_range 0.1
    limits       tests/cases/member/alpha.limits.toml
    expect       sized
}
