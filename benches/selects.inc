* forced selects behind 200 Ohm
rsel1 seld1 sel1 200
rsel2 seld2 sel2 200
rsel3 seld3 sel3 200
rsel4 seld4 sel4 200
rsel5 seld5 sel5 200
rsel6 seld6 sel6 200
