# cml2cmos: single CMOS stage did not reach the rails

The first converter had one CML stage and one AC-coupled, self-biased driver inverter (4 um and 8 um) on the 110 fF load. The driver sat in its linear region and its output swung only from 0.35 V to 1.09 V at tt. The feedback copy then clocked the divide-by-16 with that swing and it counted 34 input cycles instead of 32 in `benches/divider_tran.sp`. The same run showed 39 % duty, because the weak PMOS made rising edges slower than falling ones.

The output now takes two CMOS stages. A small self-biased inverter (2 um and 6 um) follows the coupling capacitor, and a driver (6 um and 18 um) drives the load. The output then swings from 0.05 V to 1.45 V on a 1.55 V rail, the duty is 49.9 % at tt, and the division is 32 at every corner. Note that the second CMOS stage adds supply sensitivity, which is measured on `vdd_clk`.
