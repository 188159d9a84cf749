*ng_script
* both edges of the 200 MHz clock counted between pulse_rise and pulse_fall
let search_count = floor((pulse_fall - clock_phase) / (clock_period / 2)) - floor((pulse_rise - clock_phase) / (clock_period / 2))
