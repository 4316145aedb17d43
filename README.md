# ticfold

Ticfold is a 4.0 GHz charge-pump PLL on SKY130 at 1.8 V (1.71 V to 1.89 V, -40 C to 125 C). It is the clock of a multi-lane serial receiver: a CML divide-by-2 turns the class-F LC oscillator into four 2.0 GHz quadrature phases that several lanes' samplers share. A 125 MHz reference is compared with the oscillator divided by 32, through a tri-state detector, a dual-path charge pump and filter, and a 6-bit band.

## 1. Block diagram

```
                 +-------+   up/dn   +-------+  vp (R to vref, Cp)  +---------------------+
 ref 125 MHz --->|  pfd  |---------->|  cp   |--------------------->|  vco + tank          |
            +--->|       |           | P + I |--> lpf --- vint ---->|  class-F, 6-bit bank |
            |    +-------+           +-------+   (Ci, hold, preset) +----------+----------+
            |       ^ vdd_clk                                                  | 4.0 GHz (drains)
            |       |                                                          v
            |   +--------+                                              +-------------+
            |   |clk_rail|  filtered rail for pfd, converters, TSPC    |  cml_div2   |  I, Q 2.0 GHz
            |   +--------+                                              +------+------+
            |                                                                  |
            |   +------------+     clk_fb      +----------+                    v
            +---| tspc_div16 |<----------------| cml2cmos | x6: clk_0, clk_90, clk_180, clk_270,
         fb     +------------+                 +----------+     feedback clock, dummy on Q
                   ^ ref retimes the release
       bias: bandgap currents (ib_cp, ib_cml, ib_buf, ib_vco), vref 0.90 V, vmid 0.85 V, vgate 0.85 V
```

## 2. Results

RESULTS_TABLE

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts of the specification that are not built yet, stand in `signoff/pending` with their reasons, and CI prints that list.

## 3. Getting started

The project needs the tools of this machine: ngspice, OpenVAF, GNU make, Python 3 with the packages in `requirements.txt`, the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which runs the benches at every corner and judges each figure against the locked limits.

```
make loop        # builds the behavioural oscillator and runs the loop bench at typical
make test        # builds, then runs the measurement tests
```

`make signoff` runs the whole sign-off, and `.ci/run` does everything that CI does from a clean clone.
