# tspc_div16: release raced the next clock edge

The first release path held every counter flop at its preset with force transistors and released them from a second synchroniser flop on the falling clk edge, so that the release would fall in the low half of the clock. The falling-edge flop, its buffer and the slow rise of the heavily loaded run net took about 250 ps at tt, the whole low half-period, so the release landed on the next rising edge. In the first full run of `benches/divider_tran.sp` at tt, the first fb edge came 0.89 ns late.

The preset is now loaded synchronously. A NAND with run sits between the stages in place of the restoring inverter and holds every stage input at 1 while run is low, so the flops keep loading the preset on each edge. The release then acts as the count on the edge that set run and has a whole clock period to complete. The second synchroniser flop and the force transistors in the counter were removed.
