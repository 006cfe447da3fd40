Slow edge into the detector level-down
======================================

``signoff sim signoff/wanswitch.toml startup --corner tt`` stopped at
VDD33 = 3.0 V on "timestep too small" at node ``ready``, 0.7 us after
enable, when the precharged vb crossed v90. ``o2`` rises with only the
0.37 uA of the reference mirror, and it drove one pull-down of the VDD12
latch directly. For about 10 ns both latch nodes sat near 0 V while ``o2_b``
was still high. ``o2`` now passes two hv inverters, so both pull-downs get
sharp complementary edges. The same run then gave t_us = 0.24 us.
