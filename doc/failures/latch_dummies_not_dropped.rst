Latch dummies counted as devices
================================

The dummies at the ends of the latch rows had their gates on vss and both
diffusions on s (or sb). LVS drops only fully shorted devices, so they stayed
in and the layout had 10 nfets against 8 in the schematic.

Each dummy gate is now tied around the row end to the drain it shares, which
shorts the device completely.
