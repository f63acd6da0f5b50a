# Constants cut short in the middle of a device, for the sizing tests
set constants {
    devices {
        pfet_g5v0d10v5 {
            0.5 {
                mu_cox {value 4.5e-05 unit A/V2}
