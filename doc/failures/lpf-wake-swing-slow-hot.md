# lpf: wake swing past the pumps' matched range at ss and 125 C

With the pumps' matched range widened to at least 0.41 V above vref, the relock bench at `ss_cold` and 125 C (ss, 1.71 V, low passives) still stopped on its matched-range check. The worst wake phase read a first error of +320 ps and a vp swing of +483 mV, and the model's swing was 0.488 V, against +411 mV (circuits of commit df7cc44, schematic). At ss with high passives the bench stopped earlier, because the feedback clock had not begun to toggle at its rate before the release at 7 ns.

Cause. The first comparison after wake runs the proportional pump for as long as the first error, into the vp node's capacitance. That was about 0.6 pF, nearly all of it the vp varactor group, and with low capacitors and the pump at its highest current the swing reached 1.5 mV per ps of error. The first-error window at ss and 125 C is also centred about 60 ps late (-196 ps to +320 ps), where tt and ff are centred within 25 ps of zero. A run of the wake decks with the release moved from 7 ns to 11 ns gave the same window at `ss_cold`, so the offset is in the release path and not in the deck's start. At ss with high passives the CML divider began to divide only about 2.5 ns after its reset ended at 3 ns.

Fix. A 0.3 pF MIM now sits beside the vp varactor, which cuts the swing by about a third and keeps the filter's pole above 3 fc. The bandwidth bench then read 3.30 MHz to 4.45 MHz and at least 57.6 degrees over the four corners and four crossings (commit 45cc9a1). The wake decks release at 11 ns. The relock bench at `ss_cold` on commit 45cc9a1 read a swing of 384 mV and a model swing of 0.350 V, inside the range, and a relock error of 2.24 ps.

Not fixed. The late window at ss and 125 C stays, with its late end 20 ps past the 0.3 ns budget at `ss_cold`. At ss the bench now stops at its start drift reader, whose run ends with the frequency still falling by 1.095 MHz/us.
