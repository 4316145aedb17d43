# crossings: the release offsets read no value

The crossings table (commit df7cc44 for the block benches) gave `offset_min_ns` and `offset_max_ns` of `tspc_release` no value at every crossing, although each run ended with exit 0 and signoff read both figures from the same logs.

Cause. The bench sets its last figures from vectors of its final transient plot, so ngspice prints them with that plot's name in front (`tran28.offset_min_ns = -2.879280000e-01`), and those it set before the first run with `const.` in front. The table's generator took a figure only where the line began with its bare name.

Fix. The generator reads a figure behind an ngspice plot name (`const`, `tran`, `ac`, `dc`, `op`, `noise`, `tf` or `sp`, with an optional number) and still refuses any other prefix, such as a node's instance path.
