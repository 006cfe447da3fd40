Precharge settling of vb
========================

The precharge string first had the planned Thevenin resistance of 3.5 kohm
(two rows of two units over two units, about 230 uA). With a stand-in load
of 110 pF behind five 20 kohm feeds, vb was 4.6% low at tt and 5.4% low at
ss_cold when the 2 us precharge ended. Four rows (1.7 kohm) left vb 3.0% low
at ss_cold with the real ``sw_core``, which is no margin. The settling time
is set by the Thevenin resistance times the 116 pF on vb plus the 0.5 us of
the feeds, so the resistance had to come down. The string now has six rows
(1.2 kohm, 540 uA at ss_cold and 770 uA at ff_hot, for 2 us only), and vb is
within 1.8% at every corner. Runs: ``ngspice -b`` on a bias deck with the
stand-in load at tt and ss_cold, and on a deck of ``wanswitch_analog`` with
the start-up stimulus and a 250 us run at all four corners.
