* supply through its source impedance
vsup vddsrc 0 {vdd}
rsup vddsrc vdd 0.2
