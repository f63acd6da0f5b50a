# Round constants for the sizing tests, written here, not measured
set constants {
    devices {
        pfet_g5v0d10v5 {
            0.5 {
                mu_cox {value 4.5e-05 unit A/V2}
                vt {value 0.8 unit V}
                cox {value 0.003 unit F/m2}
                eta {value 0.2 unit {}}
                xi {value {0.2 0.25 0.3} unit {} drain {0.5 1.5 2.5}}
                mu {value 0.015 unit m2/Vs}
            }
        }
        nfet_05v0_nvt {
            1 {
                mu_cox {value 1e-04 unit A/V2}
                vt {value 0.0 unit V}
                cox {value 0.003 unit F/m2}
                eta {value 0.1 unit {}}
            }
            avt {value 8e-9 unit {V m}}
        }
    }
    drive {
        tt_27  {corner tt vdd 3.3 temp 27 vgate 2.2}
        ss_m40 {corner ss vdd 3.0 temp -40 vgate 1.7}
        ss_85  {corner ss vdd 3.0 temp 85 vgate 1.85}
    }
}
