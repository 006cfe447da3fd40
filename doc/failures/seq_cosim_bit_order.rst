d_cosim vector bit order in seq_rtl
===================================

The first ngspice run of ``seq_rtl`` gave no precharge at all, and ``rx_on``
and ``ready`` rose together with the ``ready_in`` edge at 1 us. The
Verilator shim of d_cosim maps the first node of a vector port to the most
significant bit, while the include listed the nodes from bit 0, so every
input and output reached the wrong pin of ``seq_cosim``. The instance now
lists the inputs from ``ready_in`` down to ``clk`` and the outputs from
``ready`` down to ``bias_en``. The run that showed it was a smoke deck
(32 MHz clock through a kit buffer, reset, ``pd`` release, ``ready_in``,
then a mode change and power-down) at tt with ``ngspice -b``. After the fix
the same deck measured a precharge of 64.0 cycles, READY 16.0 cycles after
``tx_on``, a BREAK of 16.0 cycles and a DOWN of 16.0 cycles.
