Crossings
=========

The sign-off corners pair slow devices with slow passives and low supply,
and fast with fast and high supply. The crossings below pair them the other
ways that the specification's ranges allow. They run outside CI as
``make crossings``, which uses ``crossings/crossings.toml``: the main
configuration with the corners below and two block testbenches of its own,
``lsdrv`` and ``vdd12ok``. Every figure here is from that command, with the
switch core extracted and the other blocks schematic.

============ ======= ======= ======= ========= ==========
corner       MOS     R, C    temp    VDD33     VDD12
============ ======= ======= ======= ========= ==========
sf_cold      sf      typ     -20 C   3.6 V     1.08 V
sf_hot       sf      typ     85 C    3.6 V     1.08 V
fs_cold      fs      typ     -20 C   3.6 V     1.08 V
fs_hot       fs      typ     85 C    3.6 V     1.08 V
ff_cold      ff      bcs     -20 C   3.6 V     1.32 V
ff_hot_low   ff      bcs     85 C    3.0 V     1.08 V
ss_hot_bcs   ss      bcs     85 C    3.0 V     1.08 V
ff_hot_wcs   ff      wcs     85 C    3.6 V     1.32 V
============ ======= ======= ======= ========= ==========

Before the mend of vdd12ok in "vdd12ok after a power cycle"
(``doc/failures/vdd12ok_ramp_after_power_cycle.rst``), the system bench
stopped at fs_cold with "timestep too small" at VDD33 3.6 V and reported the
bias header on during a supply ramp at 3.0 V. Since then no block stops
working and no row of the specification is missed at any crossing. The
system bench at the four skewed corners stays in ``make crossings`` as the
case that covers it.

Level shifter and VDD12 sensor
------------------------------

``benches/lsdrv.sp`` drives one level shifter from a kit buffer, with
``safe_b`` from its own vdd12ok, and loads each output with 30 fF and two
50 kohm rhigh feeds into 1.5 pF, as the switch core's gates do. The delay
is the later of the rising and falling edges of ``out`` from the input
edge. ``benches/vdd12ok.sp`` raises VDD33 first, ramps VDD12 to its corner
value over 20 us and back, and loads ``safe_b`` with the four level
shifters. The current is that of the sensor and its four loads with both
supplies up.

============ ========== ============= ============= ============ ===========
corner       lsdrv (ns) safe_b rises  safe_b falls  VDD33 peak   VDD33 (nA)
============ ========== ============= ============= ============ ===========
sf_cold      1.43       0.83 V        0.56 V        66 mV        22.7
sf_hot       1.77       0.76 V        0.46 V        54 mV        23.3
fs_cold      1.19       0.77 V        0.50 V        64 mV        16.4
fs_hot       1.54       0.70 V        0.39 V        50 mV        18.3
ff_cold      0.87       0.77 V        0.51 V        57 mV        15.7
ff_hot_low   1.51       0.65 V        0.32 V        44 mV        8.8
============ ========== ============= ============= ============ ===========

``safe_b`` is released below the lowest VDD12 of 1.08 V at every crossing.
At sf with VDD33 at 3.6 V the sensor and its loads draw up to 23.3 nA,
above the 20 nA set for the sensor at ff_hot, where the same bench reads
18.6 nA (``signoff sim crossings/crossings.toml vdd12ok --corner ff_hot``).
The power-down row is judged at ff_hot only.

Detector, start-up and wake-up
------------------------------

``startup`` ran at the six corners above and at ss_hot_bcs and ff_hot_wcs,
each at VDD33 3.0 and 3.6 V. The detector threshold ran five mismatch
samples at each passives crossing. The system bench ran at the passives
crossings and at the four skewed corners, each at VDD33 3.0 and 3.6 V, and
every one of those runs gave no error and a wake-up of 2.504 us.

============ ================ ===================== ============ ========
corner       start-up (us)    threshold, 5 samples  wake (us)    errors
============ ================ ===================== ============ ========
sf_cold      0.22 to 0.33                           2.50         0
sf_hot       0.27 to 0.36                           2.50         0
fs_cold      0.25 to 0.37                           2.50         0
fs_hot       0.30 to 0.42                           2.50         0
ff_cold      0.21 to 0.30
ff_hot_low   0.26 to 0.35
ss_hot_bcs   0.32 to 0.44     86.6 to 88.1%         2.50         0
ff_hot_wcs   0.27 to 0.36     87.1 to 88.3%         2.50         0
============ ================ ===================== ============ ========

RF
--

The sp benches print the match of the throw in use (S22, TX in TX mode and
RX in RX mode) beside the judged figures. Each figure is the worst in band.

============ ======= ======= ======= =======
corner       IL dB   iso dB  S11 dB  S22 dB
============ ======= ======= ======= =======
ff_cold      0.91    45.5    -17.8   -14.4
ff_hot_low   1.40    43.7    -18.1   -13.2
ss_hot_bcs   1.60    43.9    -17.1   -12.2
ff_hot_wcs   1.21    44.5    -18.8   -14.1
============ ======= ======= ======= =======

TX and RX modes agree within 0.01 dB. ss_hot_bcs is the worst RF case
seen, 0.04 dB above ss_hot (1.56 dB in
``signoff sim signoff/wanswitch.toml sp_tx --corner ss_hot``), and keeps
0.20 dB to the 1.8 dB limit.
