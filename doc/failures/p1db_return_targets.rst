Shunt return placed by the DC network alone
===========================================

The settled p1db bench first took the settled mean of the TX shunt return
and of the RX cluster from the bias network's operating point with current
injected at the antenna node, where ``tx_n`` and ``ant_n`` sit at the same
voltage. Under the tone they do not: at +16 dBm, ss_hot, extracted core,
``tx_n`` sits about 145 mV above ``ant_n``, and the drain-source resistors
of the off TX shunt stack carry about 1 uA from ``tx_n`` into ``tx_ret``.
The 1000 ns run of ``make p1db-validate`` from that state saw ``tx_ret``
rise by 21 mV and the rectified current by half, and the loss by 0.019 dB,
with 0.056 dB extrapolated once settled, beyond the 0.05 dB allowed. Each
return now follows the node of the antenna cluster that feeds it, by the
bias network's share (1/6 for the TX return, 1/11 for the RX cluster), and
the same check moves the loss by under 0.005 dB.
