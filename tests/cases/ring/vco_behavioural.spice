* Test input for the ring deck (tests/test_ring_deck.py), not a circuit: a behavioural ring whose
* frequency is known in closed form, with its d2s load and C2's plate as stand-ins.
*   f = F0 * STEP^band * g(Vs) * (1 + k(Vs) * (v(vdd)/VNOM - 1)) MHz, Vs = v(vdd) - v(vctrl),
*   g(Vs) = ((Vs - 0.35)/0.334)^2, k(Vs) = KBASE + KSLOPE*(Vs - KREF) in %/%,
* so the supply sensitivity at a swing is k(Vs) exactly. The test fills in the capitals.
.param fake_f0=F0 fake_step=STEP fake_kbase=KBASE fake_kslope=KSLOPE fake_kref=KREF fake_vnom=VNOM
.param fake_dead=DEAD

.subckt vco vctrl band0 band1 en outp outn vbp vbn vdd vss
bband band 0 v = (v(band0) > 0.3 ? 1 : 0) + (v(band1) > 0.3 ? 2 : 0)
bvs vs 0 v = v(vdd) - v(vctrl)
bk k 0 v = fake_kbase + fake_kslope*(v(vs) - fake_kref)
bg g 0 v = (v(vs) > 0.35 ? ((v(vs) - 0.35)/0.334)^2 : 0)
* the band numbered DEAD does not run (-1: every band runs)
bf f 0 v = (abs(v(band) - fake_dead) < 0.5 ? 0 : 1) * fake_f0 * pow(fake_step, v(band)) * v(g)
+ * (1 + v(k)*(v(vdd)/fake_vnom - 1))
* phase in cycles: dphase/dt = f, held at zero for the operating point
bph 0 ph i = (time > 0 ? 1 : 0) * v(f) * 1e-3
cph ph 0 1e-9
rph ph 0 1e12
bop op 0 v = 0.6 + 0.3*sin(6.283185307*v(ph))
bon on 0 v = 0.6 - 0.3*sin(6.283185307*v(ph))
rop op outp 1k
ron on outn 1k
* the nodes that the deck's initial conditions name
r1p outp1 0 1k
r1n outn1 0 1k
r2p outp2 0 1k
r2n outn2 0 1k
r3p outp3 0 1k
r3n outn3 0 1k
rbp vbp vdd 10k
rbn vbn vss 10k
.ends

.subckt d2s inp inn out vdd vss
rout out vss 1k
.ends

.subckt cap_cmim a b w=1u l=1u
c1 a b {w*l*1.5e-3}
.ends
