False ready at detector enable
==============================

With the tail clamped in power-down, the block deck showed ``ready`` high
for about 0.2 us after ``en`` rose at ss_cold, ss_hot and ff_hot with VDD33 =
3.0 V, although ``inp`` was 10% below ``inn``. The second stage was released
as soon as the start-up node ``kick`` fell, near half of the reference
current, and the first stage had not yet pulled ``o1`` high. A release delay
now follows ``kick``: one reference unit charges 96 fF (``c_delay``), and
``o2`` stays held until it has passed an inverter threshold, 0.5 us after
enable at ff_hot and 0.9 us at ss_cold. A first attempt with a stronger
start-up pull-up left ``kick`` at 1.4 V for good at ss_cold with VDD33 =
3.6 V, so ``ready`` never rose. The pull-up is back to three devices and
``m_start_sense`` has two reference units. Runs: ``ngspice -b`` on the det
block deck at each corner, VDD33 = 3.0 and 3.6 V.
