# cp: replica loop ran out of range

The first replica loop set the UP gate from a diode-connected master carrying a fixed 45 uA plus the output currents of two small transconductors (an NMOS pair and a PMOS pair, for the full input range). Its correction range was only about 10 % of the master current, and the gain from dummy-node error to UP current was low.

A DC sweep of the idle pump at tt showed the dummy node up to 150 mV below the output once the PMOS cascode bias was moved to give the source more headroom. The mirror error between the master (0.75 V across it) and the UP source (0.2 V across it) was larger than the loop could correct, so it saturated.

The master diode and the PMOS pair were removed. A five-transistor OTA with an NMOS LVT input pair in weak inversion now drives the UP gate directly, with Miller compensation to the dummy node. The same sweep then held the dummy node within 12 mV of the output from 0.4 V to 1.3 V at tt, ss and ff.
