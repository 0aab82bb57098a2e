* fit: subthreshold sweeps of nfet_01v8 for the hand model
* Currents are read at the source and bulk sources, both held at or below
* 0 V, since a drain supply's current reads as rounding noise at ss, -40 C.
vd d 0 0.1
vg g 0 0
vs s 0 0
vb b 0 0
vsd sd d 0
vss ss 0 0
vsb sb b 0
voff off 0 -1
vjd jd 0 0.1
vjs1 js1 0 0
vjb1 jb1 0 0
vjs2 js2 0 0
vjb2 jb2 0 0
vjs3 js3 0 0
vjb3 jb3 0 0

.control
* set here, since the tolerance file's control block runs first and sets
* the array's gmin below 0 C and above 50 C
option gmin=1e-30 abstol=1e-32 reltol=1e-6
set wr_singlescale
set wr_vecnames
set nolegend

* gate sweeps at five drain voltages
foreach drain 0.02 0.05 0.1 0.3 0.9 1.8
  alter vd dc = $drain
  dc vg -0.3 0.35 0.025
  wrdata gate_$drain v(g) v(d) v(b) i(vs) i(vb) i(vss) i(vsb)
end

* gate sweeps with the bulk below the grounded source, which the body
* sweeps at zero gate alone leave the slope's body term free to take
foreach bulk -0.2 -0.4
  alter vb dc = $bulk
  foreach drain 0.05 1.8
    alter vd dc = $drain
    dc vg -0.3 0.35 0.025
    wrdata gate_{$drain}_body_{$bulk} v(g) v(d) v(b) i(vs) i(vb) i(vss) i(vsb)
  end
end
alter vb dc = 0

* drain sweep at zero gate
alter vg dc = 0
dc vd 0.002 1.9 0.02
wrdata drain v(d) v(g) v(b) i(vs) i(vb) i(vss) i(vsb)

* body sweeps, bulk below the grounded source
foreach drain 0.05 0.3 1.8
  alter vd dc = $drain
  dc vb -0.5 0 0.05
  wrdata body_$drain v(b) v(g) v(d) i(vs) i(vb) i(vss) i(vsb)
end

* junctions alone, the channel held off at -1 V
dc vjd 0.002 1.9 0.02
wrdata junction v(jd) i(vjb1) i(vjb2) i(vjb3) i(vjs1) i(vjs2) i(vjs3)
.endc
.end
