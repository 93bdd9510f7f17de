Device bypass moved the supply current, the split and one read
==============================================================

ngspice's device bypass reuses a transistor's last evaluation while its terminal voltages stay
inside the Newton tolerances. On the read and write decks it cut the device load by about a
quarter and moved access and write times by less than 0.1 ps, so it was tried on every
macro-level deck and on the split deck, each run side by side with the same deck without it
(copies of the decks that signoff wrote in the CI run of 1978c42):

.. list-table::
   :header-rows: 1

   * - deck
     - without bypass
     - with bypass
     - allowed difference
   * - power, tt
     - 249.8875 uA (837 CPU s)
     - 250.3682 uA (666 CPU s)
     - 0.2 uA
   * - split, ss, 125 C, nominal sample
     - 1317.79, 1310.56, 1318.58 mV (41 CPU s)
     - 1317.84, 1313.06, 1321.05 mV (36 CPU s)
     - 1 mV

Both figures rest on slow leakage: the 15 unaccessed cells that pull the split down for 0.85 ns,
and the array's leakage over the 200 ns average of the power bench. A leaking node moves by
less than the tolerance between two time points, so bypass keeps its transistors' currents stale
for many steps and the drift comes out wrong by a few hundred nanoamps. The power and split decks
therefore keep every evaluation.

The first CI run with bypass in the march, read and write decks (commit 45e3f8a) then moved the
first measured read at ff from 3.07372 to 3.08204 ns, 8.3 ps, against the 5 ps that a lever may
move an access figure. The other 14 reads moved by 2 ps at most and the worst read at ff by
0.13 ps, but the read deck keeps every evaluation too. Only the march and the write deck take the
bypass, whose figures (words read back, the write's cell crossing) it moved by under 0.1 ps and
13 nV.
