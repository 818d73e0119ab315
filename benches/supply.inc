* supply through its source impedance
vsup vddsrc 0 {vdd}
rsup vddsrc vdd 0.2
* the next-stage load has its own supply, so the stage's power counts only its own pins
vload vddloadsrc 0 {vdd}
rload vddloadsrc vddload 0.2
