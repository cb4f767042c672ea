* rows 1, 1, 3, 1: row 3 never opens
Vclk clk 0 PWL(0 0 15n 0 15.2n 1.2 20n 1.2 20.2n 0 25n 0 25.2n 1.2 30n 1.2 30.2n 0 35n 0 35.2n 1.2 40n 1.2 40.2n 0 45n 0 45.2n 1.2 50n 1.2 50.2n 0 55n 0 55.2n 1.2 60n 1.2 60.2n 0)
Vwl0 wl0 0 PWL(0 0)
Vwl1 wl1 0 PWL(0 0 20.5n 0 20.7n 1.2 26n 1.2 26.2n 0 30.5n 0 30.7n 1.2 36n 1.2 36.2n 0 50.5n 0 50.7n 1.2 56n 1.2 56.2n 0)
Vwl2 wl2 0 PWL(0 0)
Vwl3 wl3 0 PWL(0 0)
Vwl4 wl4 0 PWL(0 0)
Vwl5 wl5 0 PWL(0 0)
Vwl6 wl6 0 PWL(0 0)
Vwl7 wl7 0 PWL(0 0)
Vwl8 wl8 0 PWL(0 0)
Vwl9 wl9 0 PWL(0 0)
Vwl10 wl10 0 PWL(0 0)
Vwl11 wl11 0 PWL(0 0)
Vwl12 wl12 0 PWL(0 0)
Vwl13 wl13 0 PWL(0 0)
Vwl14 wl14 0 PWL(0 0)
Vwl15 wl15 0 PWL(0 0)
Vsel0 sel0 0 PWL(0 0)
Vsel1 sel1 0 PWL(0 0 16n 0 16.2n 1.2 36.5n 1.2 36.7n 0 46n 0 46.2n 1.2 56n 1.2 56.2n 0)
Vsel2 sel2 0 PWL(0 0)
Vsel3 sel3 0 PWL(0 0 36n 0 36.2n 1.2 45.7n 1.2 45.9n 0)
Vsel4 sel4 0 PWL(0 0)
Vsel5 sel5 0 PWL(0 0)
Vsel6 sel6 0 PWL(0 0)
Vsel7 sel7 0 PWL(0 0)
Vsel8 sel8 0 PWL(0 0)
Vsel9 sel9 0 PWL(0 0)
Vsel10 sel10 0 PWL(0 0)
Vsel11 sel11 0 PWL(0 0)
Vsel12 sel12 0 PWL(0 0)
Vsel13 sel13 0 PWL(0 0)
Vsel14 sel14 0 PWL(0 0)
Vsel15 sel15 0 PWL(0 0)
Vvdds0 vdds0 0 PWL(0 0.5)
Vvdds1 vdds1 0 PWL(0 0.5 16n 0.5 16.4n 1.2 38n 1.2 39n 0.5 46n 0.5 46.4n 1.2)
Vvdds2 vdds2 0 PWL(0 0.5)
Vvdds3 vdds3 0 PWL(0 0.5 36.5n 0.5 37.3n 1.2 46n 1.2 47n 0.5)
Vvdds4 vdds4 0 PWL(0 0.5)
Vvdds5 vdds5 0 PWL(0 0.5)
Vvdds6 vdds6 0 PWL(0 0.5)
Vvdds7 vdds7 0 PWL(0 0.5)
Vvdds8 vdds8 0 PWL(0 0.5)
Vvdds9 vdds9 0 PWL(0 0.5)
Vvdds10 vdds10 0 PWL(0 0.5)
Vvdds11 vdds11 0 PWL(0 0.5)
Vvdds12 vdds12 0 PWL(0 0.5)
Vvdds13 vdds13 0 PWL(0 0.5)
Vvdds14 vdds14 0 PWL(0 0.5)
Vvdds15 vdds15 0 PWL(0 0.5)
Vvsss0 vsss0 0 PWL(0 0.5)
Vvsss1 vsss1 0 PWL(0 0.5 16.1n 0.5 16.9n 0 38n 0 39n 0.5 46n 0.5 46.4n 0)
Vvsss2 vsss2 0 PWL(0 0.5)
Vvsss3 vsss3 0 PWL(0 0.5 36.5n 0.5 36.7n 0 46n 0 47n 0.5)
Vvsss4 vsss4 0 PWL(0 0.5)
Vvsss5 vsss5 0 PWL(0 0.5)
Vvsss6 vsss6 0 PWL(0 0.5)
Vvsss7 vsss7 0 PWL(0 0.5)
Vvsss8 vsss8 0 PWL(0 0.5)
Vvsss9 vsss9 0 PWL(0 0.5)
Vvsss10 vsss10 0 PWL(0 0.5)
Vvsss11 vsss11 0 PWL(0 0.5)
Vvsss12 vsss12 0 PWL(0 0.5)
Vvsss13 vsss13 0 PWL(0 0.5)
Vvsss14 vsss14 0 PWL(0 0.5)
Vvsss15 vsss15 0 PWL(0 0.5)
