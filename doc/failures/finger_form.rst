Finger form of the switch devices
=================================

The first schematic drew each 600 um series device as one kit instance of
four 150 um fingers (ng 4). The sg13_hv_nmos model scales its body network
with the finger count (RBULK = NF x RBULKO, with rbulko = 0.002 ng/w), so
that instance carried about 53 ohm of body resistance, and a default
junction area for every finger. Magic extracts one device per finger, each
with its own share of the shared diffusions, and netgen merges parallel
devices and drops ng, so LVS would have matched a layout whose simulated
loss differed from the schematic's. The earlier note on body resistance
loss was drawn from the same multi-finger instances and does not hold for
the extracted form.

The schematic now uses exactly the drawn form: one single-finger kit
instance per finger, 20 um wide, with the areas and perimeters that Magic
reports for a multi-finger PCell (interior fingers 3.8p and 20.38u on both
sides, the two outer fingers 6.8p and 40.68u on their source side). A test
layout of four 10 um fingers, extracted by `signoff extract`, gave exactly
these values. In that form the body network scales with the total width,
so the finger width hardly moves the loss (1.40 to 1.43 dB at ss_hot for
10, 20, 25 and 50 um fingers, 600 um devices, schematic), and the width was
chosen from the strap resistance instead. The widths and ant_l were then
swept again on the new form, as given in "RF design of the switch core".
