Port buffers of the stock flow
==============================

Left to its defaults, the flow's ``buffer_ports`` put a clkdlybuf4s15_1, a delay
cell, on every input and output of the sequencer, 45 of them in a block of about 60
cells, and the output path of wd_n then took 2.25 ns from clk at the slow corner. We
first turned port buffering off (``DONT_BUFFER_PORTS = 1``), because the RTL
instantiates its own line drivers. The tree builder then crashed with a segmentation
fault in ``TritonCTS::separateMacroRegSinks``, and again with only the inputs
buffered, because clock nets (phase_clk through the slot gates to wl_en, sae, wen0
and wen1) then reach output ports without a cell in between.

A buf_2 on every port (``-buffer_cell sky130_fd_sc_hd__buf_2``) let the flow
finish, but then a buf_2 drove the sense-enable line in place of the RTL's inv_8,
and the read bench at ss gave 4.82 to 4.90 ns on that routed netlist. Once the tree
was built on clk alone (``doc/failures/phase_clock_tree.rst``), only the inputs need
a port buffer, and the flow now buffers the inputs alone, with buf_2
(``BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_2`` in
``flow/config.mk``). The runs were ``flow/run.sh`` with each setting, and the crash is
in ``build/flow/flow.log`` of those runs.
