Periphery n-wells too close when columns abut
=============================================

The precharge and mux n-wells were drawn only as wide as their pfets. Two
columns placed side by side left 0.95 um between neighbouring wells, against
the 1.27 um spacing rule, although each column alone was clean.

Those wells now span the full column width, so neighbours merge into one
well. Three columns abutted at the 4.8 um pitch in a scratch layout came out
clean in Magic's DRC. signoff checks only the single column.
