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

Every figure below comes from a schematic simulation, with the kit's devices, junction areas and estimated wire loads, run by the named bench through `signoff sim signoff/ticfold.toml BENCH --corner CORNER`. None comes from the phase-domain model or an extracted layout yet, because neither exists. Random jitter, phase noise and supply ripple are not estimated yet.

The table below gives the figures of the latest runs, which CI repeats at every corner a row names.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency, GHz | at most 3.90 | 3.636 | 3.579 | 3.742 | osc |
| Highest frequency, GHz | at least 4.10 | 4.418 | 4.344 | 4.508 | osc |
| Overlap of adjacent codes, % | at least 20 | 82.8 | 58.8 | 87.9 | osc |
| Device stress margin, V | at least 0 | 0.156 | 0.265 | 0.059 | osc |
| Kp at the code nearest 4.0 GHz, MHz/V | | 36.8 | 20.5 | 40.9 | osc |
| Ki at the code nearest 4.0 GHz, MHz/V | | 83.7 | 56.2 | 95.2 | osc |
| Pull of the divider load at the same code, MHz | | -123 | -145 | -103 | osc |
| Settled phase error, mean of the last 16 cycles, ps | -50 to 50 | -32.3 | -98.4 (missed) | -32.4 | loop, settling run |
| Settled wander, peak-to-peak of the last 16 cycles, ps | at most 10 | 0.55 | 9.57 | 0.22 | loop, settling run |
| Oscillator cycles per feedback cycle | 32 | 32 | 32 | 32 | loop, ten cycles |
| Correction sign | +1 | +1 | +1 | +1 | loop, ten cycles |
| Start frequency error, MHz | under 5 | 1.09 | 0.31 | 2.25 | loop, ten cycles |
| First error after release, ps | budget 300 | 837 | 902 | 263 | loop, ten cycles |
| Power, mW | at most 40 at tt | 26.7 | 22.1 | 32.6 | loop, ten cycles |
| Reference spur, dBc (stretch) | at most -45 | -71 | -55 | -74 | loop, settling run |

The settling run at ss is still moving at the end of its 200 cycles, and its static error is outside the limit, so the row stands in `signoff/pending`. The first error after release is over its wake budget at tt and ss. The oscillator gains are under half of the planned 80 MHz/V and 200 MHz/V, so the filter was rescaled to them. The spur is estimated from the 125 MHz ripple on vp and vint at lock and the fitted gains, not from a spectrum.

The settling run keeps the detector, pumps, filter, bias and filtered rail as transistors and replaces the oscillator and dividers by the Verilog-A model in `model/va/osc_behav.va`, whose tuning surface is fitted at each corner to the loaded transistor oscillator at the band nearest 4.0 GHz. It starts 1 ns late with vint at vmid and runs 200 reference cycles. The ten-cycle run is every block as transistors (`circuits/pll_top.sp`), with vint solved on the loaded oscillator, released on a reference edge, and later reference edges moved so that the first comparison is 100 ps late.

The oscillator range is taken from every code at the two ends of the tuning window (vint 0.50 V with vp 0.70 V, and vint 1.20 V with vp 1.10 V), and the whole 3 by 3 grid of vint and vp runs only at the code nearest 4.0 GHz. Frequency rises with both inputs, so the two ends bound each code. The whole grid at every code takes about an hour of CPU a corner on the loaded oscillator. `benches/osc.py --grid` runs it, but no configuration calls it yet, so it stands in `signoff/pending`.

![Tuning of every code](doc/plots/tuning_curves.png)

![Lock from a 1 ns error](doc/plots/lock_transient.png)

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts of the specification that are not built yet, stand in `signoff/pending` with their reasons, and CI prints that list.

## 3. Getting started

The project needs the tools of this machine: ngspice, OpenVAF, GNU make, Python 3 with the packages in `requirements.txt`, the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which runs the benches at every corner and judges each figure against the locked limits.

```
python3 -m pip install -r requirements.txt && make loop   # sets up, then runs the loop bench at typical
make test                                                  # builds, then runs the measurement tests
```

`make signoff` runs the whole sign-off, and `.ci/run` does everything that CI does from a clean clone.

## 4. State of the design

Every analog block is a first cut on the kit's devices, one subcircuit a file in `circuits/`, with its own block benches in `benches/`. The phase-domain model, the control logic with its bench and flow, the drawn divider, the static phase error, divider, model and relock benches, and the planted faults are not built yet, and each stands in `signoff/pending`. Design failures met on the way are kept in `doc/failures/`, and the findings against the plan, with what covers each, in `doc/design_review.rst`.
