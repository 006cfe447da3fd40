Supply current of the disabled detector
=======================================

The first ``det`` drew 48 uA from VDD33 with ``en`` low, in a block deck at
tt with ``en`` stepped after 2 us. A PMOS held ``o1`` at VDD33 while the
comparator was off. ``o1`` then sat above the floating tail, so the input
device on that side conducted backwards through the pair into the
diode-connected load. The PMOS was removed. The output is now held low by
the second stage instead: ``o2`` is cleared while disabled and its only
pull-up is the reference mirror. The tail is clamped to VSS when disabled so
that the pair stays off and no node floats. The disabled current is now
2.5 pA at tt and 0.24 nA at ff_hot (``ngspice -b`` on the same deck).
