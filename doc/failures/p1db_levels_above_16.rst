P1dB levels above +16 dBm not settling
======================================

The first runs of the p1db bench past +16 dBm, with the sinking path in
place and levels 2 dB apart above +16 dBm, stopped with "18 dBm did not
settle in 6 runs" at tt, ss_cold and ff_hot (``signoff sim
signoff/wanswitch.toml p1db`` at each corner on the working tree of commit
beefba8 with the core of 89e0971). The first run of a new level started from
a state that stood for far too little rectified current (0.6 to 2 uA where
the level settles near 10 uA), and over its window the junctions charged
the DC blocks and read hundreds of uA of substrate current. Once the runs
bracketed the answer, the secant between a run that read hundreds of uA
and one that read a few uA stayed pinned to one end of the bracket and crept
towards the answer by a few percent a run. At ff_hot a run at +20 dBm read a
negative current, which the iteration took as the next injection, so the
next operating point had the antenna cluster below ground.

The fixes, each in wanswitch/settled.py and wanswitch/p1db.py:

- levels above +16 dBm 1 dB apart, and the first guess of a level carrying
  on the growth per dB of the last two settled levels, held to 2.8 per dB;
- a secant that lands in the outer tenth of its bracket replaced by the
  bracket's geometric middle (the arithmetic one where the bracket starts
  at zero), and no negative injection above +16 dBm;
- the bias error read between the operating points of this run's injection
  and the next, because the sinking path makes the local slope a poor guide
  once it conducts;
- above +16 dBm a tolerance of 0.04 dB on the loss and 20 to 25 mV on the
  preset nodes, since the gates of the on devices move by tens of mV under
  the tone and those levels only place the 1 dB point, and five runs a level,
  after which the sweep stops and prints the last settled level as a lower
  bound.

With these, the fresh-clone CI run of commit 0267b30 settled every level
up to the 1 dB point at tt, ss_hot and ss_cold (+18.5, +16.5 and
+17.75 dBm printed). At ff_hot +20 dBm still did not settle in its five
runs, so +19 dBm, 0.74 dB compressed, is printed as a lower bound there.

At ff_hot +20 dBm then kept failing in the fresh-clone run of ddde13d,
which gave a level above +16 dBm four runs. Its first run stood for
94.7 uA, read -7.5 uA, and the next guess, held at zero, put ``vb`` back
near its unloaded value, where +20 dBm read 3,046 uA; the runs that
followed crept up from 1.3 to 11.3 uA and ran out of their four. At the same bias a
stronger tone rectifies more, so no level settles below the current that
the level below settled at (34.1 uA at +19 dBm). With that floor on every
guess above +16 dBm, a run at ff_hot of the code of commit 32acf43
(``signoff sim signoff/wanswitch.toml p1db --corner ff_hot``) bracketed
the answer between 55.8 and 86.7 uA in four runs and settled +20 dBm in
its eighth at 66.0 uA, a loss of 2.966 dB, 1.78 dB above that of 0 dBm,
so the bench printed +19.25 dBm, the interpolated +19.252 dBm to the
quarter dB below. A level above +16 dBm now gets eight runs, as one at or
below it does. The floor binds at no other level of the runs of ddde13d at
tt, ss_hot and ss_cold, read from their logs, and the extra runs cost
about 1.4 core-minutes at ff_hot (9.0 against 7.6 minutes alone).
The fresh-clone run of 8c72004 printed the same at ff_hot (+20 dBm settled
in eight runs, +19.25 dBm printed), and the same figures as before at tt,
ss_hot and ss_cold.
