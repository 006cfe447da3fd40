P1dB taken before the bias settled
==================================

The first p1db bench stepped the tone from 0 to +16 dBm in 8 ns steps from
the operating point without the tone. At the upper levels the drain and
source junctions of the TX arm conduct at the negative peaks and charge the
RF nodes and ``vb``, whose time constant is about 30 us, so every step was
measured long before its bias settled. At ss_hot on the extracted core, a
stepped run reads 1.823 dB of loss at +16 dBm (0.25 dB of compression)
where the settled state reads 2.255 dB (0.68 dB), because the risen bias
takes gate drive from the on devices. The bench printed the +16 dBm
ceiling at every corner without having judged the settled state. It now
finds that state by iteration from short runs, as described in "Settled
P1dB".
