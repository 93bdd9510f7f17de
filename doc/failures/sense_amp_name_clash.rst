Top cell taken from the kit's SRAM library
==========================================

The kit's SRAM macro library is on Magic's search path and holds a cell
called sense_amp. Loading the new top cell by that name picked up the kit's
cell, and the GDS that was written held the kit's drawing instead of ours.
An early ``save`` also left a sense_amp.mag in the project root.

layout/sense_amp.tcl now runs ``path search .`` before it loads its cell and
never saves a .mag file.
