Device bypass moved the supply current and the split
====================================================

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
therefore keep every evaluation, and only the march, read and write decks, whose figures are
edges, take the bypass.
