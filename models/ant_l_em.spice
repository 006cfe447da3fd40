* Stand-in for the EM-derived subcircuit of ant_l, until the fitted subcircuit replaces this file.
* It only passes the drawn coil's parameters to the lumped inductor of models/inductor.spice, which
* must be included with it.
*
* The subcircuit is named inductor2 because signoff's LVS recognises the coil in the schematic only
* under the names inductor, inductor2 and inductor3; under any other name it reads the instance as a
* subcircuit and flattens it. w, s, d and nr_r are the drawn coil as the kit's LVS deck measures it.
* d is then the inner span across flats, which is the lumped model's d, so it passes unchanged.

.subckt inductor2 p m b w=14u s=2.097u d=202.432u nr_r=3
xlumped p m b inductor w={w} s={s} d={d} nr_r={nr_r}
.ends inductor2
