* lumped model of the sg13g2 inductor2 octagon on TopMetal2
*
* References:
*   [1] S. S. Mohan, M. del Mar Hershenson, S. P. Boyd, T. H. Lee, "Simple accurate
*       expressions for planar spiral inductances", IEEE JSSC, vol. 34, no. 10, 1999
*       (modified Wheeler expression, octagon coefficients).
*   [2] C. P. Yue, S. S. Wong, "Physical modeling of spiral inductors on silicon",
*       IEEE Trans. Electron Devices, vol. 47, no. 3, 2000 (pi model, skin effect,
*       oxide and substrate branches).
*   [3] IHP SG13G2 kit, typical interconnect file libs.tech/parasitics/itf/sg13g2_typ.itf
*       (TopMetal2 sheet resistance and thickness, oxide stack below TopMetal2).
*   [4] IHP SG13G2 openEMS inductor example (SG13_Octagon_L2n0), kit stackup:
*       substrate 2 S/m with relative permittivity 11.9, 280 um thick.
*   [5] IHP SG13G2 KLayout PCell inductor2 (libs.tech/klayout/python/sg13g2_pycell_lib/ihp/
*       inductors_code.py): d is the inner span of the octagon, feeds of about 31 um
*       run from the pins to the outer turn, and the PCell's own estimate for its
*       default geometry (w 2u, s 2.1u, d 15.48u, one turn) is 33.3 pH and 0.578 ohm.
*       This model gives 35.1 pH and 0.66 ohm (dc) for that geometry.

* The series resistance is evaluated at fq, so the model holds only near the band
* that it is centred on.

.subckt inductor p m b w=14u s=2.1u d=260u nr_r=3 fq=2.44g lscale=1 rscale=1

* lscale and rscale stay at 1 except in the sensitivity runs of ant_l

* constants
.param pi = 3.141592653589793
.param mu0 = 1.25664e-6
.param eps0 = 8.854e-12
.param eps_ox = 4.1
.param eps_si = 11.9

* TopMetal2 and stack [3]
.param rsh = 0.011
.param tm = 3u
.param tox = 11.23u
.param tvia = 2.8u

* substrate [4]
.param sigma_sub = 2
.param hsub = 280u

* pcell feed length [5]
.param lead = 31u

* temperature coefficient of aluminium resistivity
.param tcr = 3.9e-3

* geometry of the octagon [1]
.param dout = 'd + 2*nr_r*w + 2*(nr_r - 1)*s'
.param davg = '0.5*(d + dout)'
.param fill = '(dout - d)/(dout + d)'
.param len = 'nr_r*8*tan(pi/8)*davg + 2*lead'

* inductance, modified Wheeler with K1 = 2.25 and K2 = 3.55 for an octagon [1]
.param lser = '2.25*mu0*nr_r*nr_r*davg/(1 + 3.55*fill)'

* series resistance with skin effect [2]
.param rho = 'rsh*tm'
.param delta = 'sqrt(rho/(pi*fq*mu0))'
.param rser = 'rho*len/(w*delta*(1 - exp(-tm/delta)))'

* underpass overlap and oxide to substrate [2]
* one turn has no underpass, and 1 aF keeps cpar a valid capacitor there
.param cpar = 'max(nr_r - 1, 0)*w*w*eps_ox*eps0/tvia + 1e-18'
.param cox = '0.5*len*w*eps_ox*eps0/tox'

* substrate branch [2]
.param csi = '0.5*len*w*eps_si*eps0/hsub'
.param rsi = '2*hsub/(sigma_sub*len*w)'

rser p mid r='rscale*rser' tc1='tcr'
lser mid m 'lscale*lser'
cpar p m 'cpar'

coxp p subp 'cox'
rsip subp b 'rsi'
csip subp b 'csi'

coxm m subm 'cox'
rsim subm b 'rsi'
csim subm b 'csi'
.ends inductor
