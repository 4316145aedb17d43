# vco: bank bias loaded vgate

The bank nodes were first returned straight to vgate through their 240 kohm resistors, while the pull-downs hold a selected bit's nodes at ground. An operating-point run at tt drew 39 uA from vgate at code 63 and nothing at code 0.

vgate is an RC-filtered bias, so a load that changes with the code would move the varactor bias during the band search and add the filter's noise to the tank.

Each bit's two resistors now meet at a node that a small PMOS connects to vgate while the bit is low. The PMOS opens when the bit is high, and the same operating-point run draws under 1 nA from vgate at code 63 (15 nA of leakage at ss).
