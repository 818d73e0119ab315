* phases: 0.2 ns edges behind 200 Ohm, 200 ns period; op and ac see the dc values (amplify)
vphi1 phi1src 0 dc 0 pulse(0 {vdd} 0 0.2n 0.2n 94.8n 200n)
rphi1 phi1src phi1 200
vphi1e phi1esrc 0 dc 0 pulse(0 {vdd} 0 0.2n 0.2n 92.8n 200n)
rphi1e phi1esrc phi1e 200
vphi2 phi2src 0 dc {vdd} pulse(0 {vdd} 99.9n 0.2n 0.2n 94.9n 200n)
rphi2 phi2src phi2 200
vphi2e phi2esrc 0 dc {vdd} pulse(0 {vdd} 99.9n 0.2n 0.2n 92.9n 200n)
rphi2e phi2esrc phi2e 200

* the next stage's own DAC level alternates from conversion to conversion
vdsel dselsrc 0 dc 0 pulse(0 {vdd} 199.9n 0.2n 0.2n 199.8n 400n)
rdsel dselsrc dsel 200
