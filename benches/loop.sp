* zarbiq loop gain of each OTA in each clock phase's feedback configuration
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/xschem/bias.spice
.include build/xschem/driver.spice
.include build/xschem/ota.spice
.include build/xschem/cmfb.spice
.include build/xschem/tgate.spice
.include build/xschem/vgswitch.spice
.include spice/integ1.spice
.include spice/integ2.spice
.include build/layout/top_loads.spice
.param vdd=1.2
.option method=gear reltol=1e-4
.param vocm_level=0.58
.param vicm_level=0.2
.param t_en=0.5u
.param period=5u
.param t_stop={20*period + 2.3u}
.csparam t_stop={t_stop}
* Step limit; a command that runs this deck runs it again at half if ngspice stops on a NaN
.param t_max=20n
.csparam t_max={t_max}

* SUPPLY AND ENABLE
* EN is low at the start of the transient and high for the held operating point
vsup vdd 0 {vdd}
ven en_src 0 dc {vdd} pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
ren en_src en 1k

* CLOCK
* PHI1 is high from t = 0 and the run stops 2.3 us into phase 1, so each source's
* DC value is its held level. Copy B's driver takes the two phases crossed, so B is
* held in phase 2.
vphi1 phi1_src 0 pulse({vdd} 0 2.35u 2n 2n 2.648u {period})
vphi2 phi2_src 0 pulse(0 {vdd} 2.5u 2n 2n 2.348u {period})
rphi1a phi1_src phi1a 1k
rphi2a phi2_src phi2a 1k
rphi1b phi2_src phi1b 1k
rphi2b phi1_src phi2b 1k

* REFERENCES AND INPUTS
* Each copy has its own bias cell and driver, so each VICM carries one biquad's switches
vocma vocma_src 0 {vocm_level}
rocma vocma_src vocma 10k
rinpa vocma_src inpa 1k
rinna vocma_src inna 1k
vocmb vocmb_src 0 {vocm_level}
rocmb vocmb_src vocmb 10k
rinpb vocmb_src inpb 1k
rinnb vocmb_src innb 1k

* HELD IN PHASE 1
xbiasa vdd 0 en vbpa vbpca vbnca vcmba vicma bias
xdrva vdd 0 en vcmba phi1a phi2a p1ea p1eba p1la p1lba p2ea p2eba p2la p2lba rsta rstba driver
xa1 vdd 0 inpa inna oa1p oa1n a1p a1n a2p a2n sa1p sa1n ca1 vocma vicma vbpa vbpca vbnca vcmba
+ p1ea p1eba p1la p1lba p2ea p2eba p2la p2lba rsta rstba integ1
xa2 vdd 0 a1p a1n oa2p oa2n a2p a2n sa2p sa2n ca2 vocma vicma vbpa vbpca vbnca vcmba
+ p1ea p1eba p1la p1lba p2ea p2eba p2la p2lba rsta rstba integ2
cloadap a2p 0 1p
cloadan a2n 0 1p
* TOP-LEVEL WIRING
* The top's own wires on each copy: a loop net's OTA drop on the OTA side of its break,
* the rest of the net on the network side
xwirea 0 oa1p a1p oa1n a1n oa2p a2p oa2n a2n vocma inpa inna vbpa vbpca vbnca vcmba vicma
+ p1ea p1eba p1la p1lba p2ea p2eba p2la p2lba rsta rstba phi1a phi2a top_loads

* HELD IN PHASE 2
xbiasb vdd 0 en vbpb vbpcb vbncb vcmbb vicmb bias
xdrvb vdd 0 en vcmbb phi1b phi2b p1eb_ p1ebb p1lb_ p1lbb p2eb_ p2ebb p2lb_ p2lbb rstb_ rstbb driver
xb1 vdd 0 inpb innb ob1p ob1n b1p b1n b2p b2n sb1p sb1n cb1 vocmb vicmb vbpb vbpcb vbncb vcmbb
+ p1eb_ p1ebb p1lb_ p1lbb p2eb_ p2ebb p2lb_ p2lbb rstb_ rstbb integ1
xb2 vdd 0 b1p b1n ob2p ob2n b2p b2n sb2p sb2n cb2 vocmb vicmb vbpb vbpcb vbncb vcmbb
+ p1eb_ p1ebb p1lb_ p1lbb p2eb_ p2ebb p2lb_ p2lbb rstb_ rstbb integ2
cloadbp b2p 0 1p
cloadbn b2n 0 1p
xwireb 0 ob1p b1p ob1n b1n ob2p b2p ob2n b2n vocmb inpb innb vbpb vbpcb vbncb vcmbb vicmb
+ p1eb_ p1ebb p1lb_ p1lbb p2eb_ p2ebb p2lb_ p2lbb rstb_ rstbb phi1b phi2b top_loads

* PROBES
* Middlebrook double injection at each OTA output. All AC sources start at zero
* and are switched on one loop at a time.
vja1p oa1p a1p dc 0 ac 0
vja1n oa1n a1n dc 0 ac 0
ija1p 0 oa1p dc 0 ac 0
ija1n 0 oa1n dc 0 ac 0
vja2p oa2p a2p dc 0 ac 0
vja2n oa2n a2n dc 0 ac 0
ija2p 0 oa2p dc 0 ac 0
ija2n 0 oa2n dc 0 ac 0
vjb1p ob1p b1p dc 0 ac 0
vjb1n ob1n b1n dc 0 ac 0
ijb1p 0 ob1p dc 0 ac 0
ijb1n 0 ob1n dc 0 ac 0
vjb2p ob2p b2p dc 0 ac 0
vjb2n ob2n b2n dc 0 ac 0
ijb2p 0 ob2p dc 0 ac 0
ijb2n 0 ob2n dc 0 ac 0

* TIES
* Open (1e15 Ohm) during the transient and shorted after it. Each tie source is
* its node's final transient value plus a DC servo term from the outputs
* (summing nodes follow the differential output by +/-0.25, CMC follows the
* output common mode), because tying both OTA inputs to fixed levels leaves the
* outputs at the mercy of the open-loop gain. The summing-node servo is
* differential only: one on each output also moved the input common mode, and
* at slow_cold that loop latched with the pair cut off. The 1 kH inductor resonates with the summing
* node near 3 kHz, so the loop sweeps start at 100 kHz, where the ties are open.
.subckt tie node control1 control2 gain1=0.5 gain2=0
vtie src servo1 dc 0
eservo1 servo1 servo2 control1 0 {gain1}
eservo2 servo2 0 control2 0 {gain2}
rtie src mid 1e15
ltie mid node 1k
.ends tie
xtsa1p sa1p a1p a1n tie gain1=0.25 gain2=-0.25
xtsa1n sa1n a1n a1p tie gain1=0.25 gain2=-0.25
xtca1 ca1 a1p a1n tie gain1=0.5 gain2=0.5
xtsa2p sa2p a2p a2n tie gain1=0.25 gain2=-0.25
xtsa2n sa2n a2n a2p tie gain1=0.25 gain2=-0.25
xtca2 ca2 a2p a2n tie gain1=0.5 gain2=0.5
xtsb1p sb1p b1p b1n tie gain1=0.25 gain2=-0.25
xtsb1n sb1n b1n b1p tie gain1=0.25 gain2=-0.25
xtcb1 cb1 b1p b1n tie gain1=0.5 gain2=0.5
xtsb2p sb2p b2p b2n tie gain1=0.25 gain2=-0.25
xtsb2n sb2n b2n b2p tie gain1=0.25 gain2=-0.25
xtcb2 cb2 b2p b2n tie gain1=0.5 gain2=0.5

* TRANSIENT REFERENCES
* Isolated sources that keep each node's final transient value for the
* operating-point distance.
vrsa1p rsa1p 0 dc 0
vrsa1n rsa1n 0 dc 0
vrca1 rca1 0 dc 0
vrsa2p rsa2p 0 dc 0
vrsa2n rsa2n 0 dc 0
vrca2 rca2 0 dc 0
vrsb1p rsb1p 0 dc 0
vrsb1n rsb1n 0 dc 0
vrcb1 rcb1 0 dc 0
vrsb2p rsb2p 0 dc 0
vrsb2n rsb2n 0 dc 0
vrcb2 rcb2 0 dc 0
vroa1p roa1p 0 dc 0
vroa1n roa1n 0 dc 0
vroa2p roa2p 0 dc 0
vroa2n roa2n 0 dc 0
vrob1p rob1p 0 dc 0
vrob1n rob1n 0 dc 0
vrob2p rob2p 0 dc 0
vrob2n rob2n 0 dc 0

.ic v(sa1p)={vicm_level} v(sa1n)={vicm_level} v(sa2p)={vicm_level} v(sa2n)={vicm_level}
.ic v(sb1p)={vicm_level} v(sb1n)={vicm_level} v(sb2p)={vicm_level} v(sb2n)={vicm_level}
.ic v(oa1p)={vocm_level} v(oa1n)={vocm_level} v(oa2p)={vocm_level} v(oa2n)={vocm_level}
.ic v(ob1p)={vocm_level} v(ob1n)={vocm_level} v(ob2p)={vocm_level} v(ob2n)={vocm_level}
.ic v(ca1)=0.3 v(ca2)=0.3 v(cb1)=0.3 v(cb2)=0.3

.save sa1p sa1n ca1 sa2p sa2n ca2 sb1p sb1n cb1 sb2p sb2n cb2
.save oa1p oa1n oa2p oa2n ob1p ob1n ob2p ob2n
.save a1p a1n a2p a2n b1p b1n b2p b2n
.save roa1p roa1n roa2p roa2n rob1p rob1n rob2p rob2n
.save rsa1p rsa1n rca1 rsa2p rsa2n rca2 rsb1p rsb1n rcb1 rsb2p rsb2n rcb2
.save i(vja1p) i(vja1n) i(vja2p) i(vja2n) i(vjb1p) i(vjb1n) i(vjb2p) i(vjb2n)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* SETTLE SWITCHED
tran 10n $&t_stop 0 $&t_max

* TIE TO THE TRANSIENT
foreach node sa1p sa1n ca1 sa2p sa2n ca2 sb1p sb1n cb1 sb2p sb2n cb2 oa1p oa1n oa2p oa2n ob1p ob1n ob2p ob2n
  let final = v($node)[length(v($node)) - 1]
  alter @vr{$node}[dc] = $&final
end
foreach tie sa1p:a1p:a1n sa1n:a1n:a1p sa2p:a2p:a2n sa2n:a2n:a2p sb1p:b1p:b1n sb1n:b1n:b1p sb2p:b2p:b2n sb2n:b2n:b2p
  strslice node $tie 0 4
  strslice output $tie 5 3
  strslice other $tie 9 3
  let final = v($node)[length(v($node)) - 1] - 0.25*v($output)[length(v($output)) - 1] + 0.25*v($other)[length(v($other)) - 1]
  alter @v.xt{$node}.vtie[dc] = $&final
  alter @r.xt{$node}.rtie[resistance] = 1m
end
foreach tie ca1:a1 ca2:a2 cb1:b1 cb2:b2
  strslice node $tie 0 3
  strslice output $tie 4 2
  let final = v($node)[length(v($node)) - 1] - 0.5*v({$output}p)[length(v({$output}p)) - 1] - 0.5*v({$output}n)[length(v({$output}n)) - 1]
  alter @v.xt{$node}.vtie[dc] = $&final
  alter @r.xt{$node}.rtie[resistance] = 1m
end

* OPERATING POINT DISTANCE
op
let op_distance_mv = 0
foreach node sa1p sa1n ca1 sa2p sa2n ca2 sb1p sb1n cb1 sb2p sb2n cb2 oa1p oa1n oa2p oa2n ob1p ob1n ob2p ob2n
  let distance = 1e3*abs(v($node) - v(r$node))
  let op_distance_mv = (op_distance_mv + distance + abs(op_distance_mv - distance))/2
end
set op_distance_mv = "$&op_distance_mv"

* LOOP GAINS
* Each loop takes a voltage run and a current run, which scripts/loop_margin.py
* combines (scripts/cm_loop_margin.py for the common mode). The A and B copies are
* probed together because they share no signal node.
foreach ota 1 2
  alter @vja{$ota}p[acmag] = 0.5
  alter @vja{$ota}n[acmag] = 0.5
  alter @vja{$ota}n[acphase] = 180
  alter @vjb{$ota}p[acmag] = 0.5
  alter @vjb{$ota}n[acmag] = 0.5
  alter @vjb{$ota}n[acphase] = 180
  ac dec 20 100k 1g
  let tva = -(v(oa{$ota}p) - v(oa{$ota}n))/(v(a{$ota}p) - v(a{$ota}n))
  let tvb = -(v(ob{$ota}p) - v(ob{$ota}n))/(v(b{$ota}p) - v(b{$ota}n))
  let tva_re = real(tva)
  let tva_im = imag(tva)
  let tvb_re = real(tvb)
  let tvb_im = imag(tvb)
  wrdata loop_v_ota{$ota}.dat tva_re tva_im tvb_re tvb_im
  alter @vja{$ota}p[acmag] = 0
  alter @vja{$ota}n[acmag] = 0
  alter @vjb{$ota}p[acmag] = 0
  alter @vjb{$ota}n[acmag] = 0

  alter @ija{$ota}p[acmag] = 1
  alter @ija{$ota}n[acmag] = 1
  alter @ija{$ota}n[acphase] = 180
  alter @ijb{$ota}p[acmag] = 1
  alter @ijb{$ota}n[acmag] = 1
  alter @ijb{$ota}n[acphase] = 180
  ac dec 20 100k 1g
  let tia = 2/(i(vja{$ota}p) - i(vja{$ota}n)) - 1
  let tib = 2/(i(vjb{$ota}p) - i(vjb{$ota}n)) - 1
  let tia_re = real(tia)
  let tia_im = imag(tia)
  let tib_re = real(tib)
  let tib_im = imag(tib)
  wrdata loop_i_ota{$ota}.dat tia_re tia_im tib_re tib_im
  alter @ija{$ota}p[acmag] = 0
  alter @ija{$ota}n[acmag] = 0
  alter @ija{$ota}n[acphase] = 0
  alter @ijb{$ota}p[acmag] = 0
  alter @ijb{$ota}n[acmag] = 0
  alter @ijb{$ota}n[acphase] = 0
  alter @vja{$ota}n[acphase] = 0
  alter @vjb{$ota}n[acphase] = 0

  * Common mode: the same probes driven in phase. The CMFB senses the network side
  * (V1P/V1N, V2P/V2N), so the break at OAP/OAN opens its loop too.
  alter @vja{$ota}p[acmag] = 0.5
  alter @vja{$ota}n[acmag] = 0.5
  alter @vjb{$ota}p[acmag] = 0.5
  alter @vjb{$ota}n[acmag] = 0.5
  ac dec 20 100k 1g
  let tva = -(v(oa{$ota}p) + v(oa{$ota}n))/(v(a{$ota}p) + v(a{$ota}n))
  let tvb = -(v(ob{$ota}p) + v(ob{$ota}n))/(v(b{$ota}p) + v(b{$ota}n))
  let tva_re = real(tva)
  let tva_im = imag(tva)
  let tvb_re = real(tvb)
  let tvb_im = imag(tvb)
  wrdata loop_vcm_ota{$ota}.dat tva_re tva_im tvb_re tvb_im
  alter @vja{$ota}p[acmag] = 0
  alter @vja{$ota}n[acmag] = 0
  alter @vjb{$ota}p[acmag] = 0
  alter @vjb{$ota}n[acmag] = 0

  alter @ija{$ota}p[acmag] = 1
  alter @ija{$ota}n[acmag] = 1
  alter @ijb{$ota}p[acmag] = 1
  alter @ijb{$ota}n[acmag] = 1
  ac dec 20 100k 1g
  let tia = 2/(i(vja{$ota}p) + i(vja{$ota}n)) - 1
  let tib = 2/(i(vjb{$ota}p) + i(vjb{$ota}n)) - 1
  let tia_re = real(tia)
  let tia_im = imag(tia)
  let tib_re = real(tib)
  let tib_im = imag(tib)
  wrdata loop_icm_ota{$ota}.dat tia_re tia_im tib_re tib_im
  alter @ija{$ota}p[acmag] = 0
  alter @ija{$ota}n[acmag] = 0
  alter @ijb{$ota}p[acmag] = 0
  alter @ijb{$ota}n[acmag] = 0

end
echo op_distance_mv = $op_distance_mv
.endc
.end
