The pfet generator's n-well reaches into the array
==================================================

The kit's pfet generator extends its n-well 0.31 um beyond the gate ends. Placed
next to the array, the precharge pfets' wells came too close to the access
devices' n-diffusion and left a 0.015 um gap against the array's n-well
strip.

The periphery pfets were moved away from the array, and the strip was widened
at the array ends so the wells overlap. The drc item of
``signoff run signoff/column.toml`` covers it.
