* zarbiq loop gain of each OTA in each clock phase's feedback configuration
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/xschem/ota.spice
.include build/xschem/cmfb.spice
.include build/xschem/tgate.spice
.include build/xschem/vgswitch.spice
.param vdd=1.2
.option method=gear reltol=1e-4
.param vocm_level=0.58
.param vicm_level=0.2
.param period=5u
.param t_stop={20*period + 2.3u}
.csparam t_stop={t_stop}

* INTEGRATOR NETWORKS
* Copies of the first and second integrators with each OTA output brought out
* (OAP, OAN) apart from the network it drives (V1P, V1N or V2P, V2N), so a
* probe can be placed between them. Summing nodes and CMC are pins for the ties.
.subckt half1 VDD VSS INP INN OAP OAN V1P V1N V2P V2N VOCM VICM VBP VBPC VBNC VCMB
+ P1E P1EB P1L P1LB P2E P2EB P2L P2LB RST RSTB SUMP SUMN CMC
xota VDD VSS SUMN SUMP OAP OAN CMC VBP VBPC VBNC ota
xcmfb VDD VSS V1P V1N CMC VOCM VCMB P1L P1LB P2L P2LB RST RSTB cmfb
xcap SUMP V1P cap_cmim w=6.5u l=6.5u m=45
xcan SUMN V1N cap_cmim w=6.5u l=6.5u m=45
xc1p C1PB C1PA cap_cmim w=6.5u l=6.5u m=2
xc1n C1NB C1NA cap_cmim w=6.5u l=6.5u m=2
xs1pi C1PA INN P1L P1LB VDD VSS tgate
xs1ni C1NA INP P1L P1LB VDD VSS tgate
xs1pr C1PA VOCM P2L P2LB VDD VSS tgate
xs1nr C1NA VOCM P2L P2LB VDD VSS tgate
xg1ps C1PB SUMP P1E P1EB VSS vgswitch
xg1ns C1NB SUMN P1E P1EB VSS vgswitch
xg1pr C1PB VICM P2E P2EB VSS vgswitch
xg1nr C1NB VICM P2E P2EB VSS vgswitch
xc5p C5PB C5PA cap_cmim w=6.5u l=6.5u m=2
xc5n C5NB C5NA cap_cmim w=6.5u l=6.5u m=2
xs5pi C5PA V2P P1L P1LB VDD VSS tgate
xs5ni C5NA V2N P1L P1LB VDD VSS tgate
xs5pr C5PA VOCM P2L P2LB VDD VSS tgate
xs5nr C5NA VOCM P2L P2LB VDD VSS tgate
xg5ps C5PB SUMP P1E P1EB VSS vgswitch
xg5ns C5NB SUMN P1E P1EB VSS vgswitch
xg5pr C5PB VICM P2E P2EB VSS vgswitch
xg5nr C5NB VICM P2E P2EB VSS vgswitch
xrstp V1P VOCM RST RSTB VDD VSS tgate
xrstn V1N VOCM RST RSTB VDD VSS tgate
xwsp SUMP VSS cparasitic c=12f
xwsn SUMN VSS cparasitic c=12f
xwop V1P VSS cparasitic c=25f
xwon V1N VSS cparasitic c=25f
xw1pa C1PA VSS cparasitic c=5f
xw1na C1NA VSS cparasitic c=5f
xw1pb C1PB VSS cparasitic c=3f
xw1nb C1NB VSS cparasitic c=3f
xw5pa C5PA VSS cparasitic c=5f
xw5na C5NA VSS cparasitic c=5f
xw5pb C5PB VSS cparasitic c=3f
xw5nb C5NB VSS cparasitic c=3f
.ends half1

.subckt half2 VDD VSS V1P V1N OAP OAN V2P V2N VOCM VICM VBP VBPC VBNC VCMB
+ P1E P1EB P1L P1LB P2E P2EB P2L P2LB RST RSTB SUMP SUMN CMC
xota VDD VSS SUMN SUMP OAP OAN CMC VBP VBPC VBNC ota
xcmfb VDD VSS V2P V2N CMC VOCM VCMB P1L P1LB P2L P2LB RST RSTB cmfb
xcbp SUMP V2P cap_cmim w=6.5u l=6.5u m=43
xcbn SUMN V2N cap_cmim w=6.5u l=6.5u m=43
xc4p C4PB C4PA cap_cmim w=6.5u l=6.5u m=4
xc4n C4NB C4NA cap_cmim w=6.5u l=6.5u m=4
xs4pi C4PA V1P P1L P1LB VDD VSS tgate
xs4ni C4NA V1N P1L P1LB VDD VSS tgate
xs4pr C4PA VOCM P2L P2LB VDD VSS tgate
xs4nr C4NA VOCM P2L P2LB VDD VSS tgate
xg4pr C4PB VICM P1E P1EB VSS vgswitch
xg4nr C4NB VICM P1E P1EB VSS vgswitch
xg4ps C4PB SUMP P2E P2EB VSS vgswitch
xg4ns C4NB SUMN P2E P2EB VSS vgswitch
xc6p C6PB C6PA cap_cmim w=6.5u l=6.5u m=4
xc6n C6NB C6NA cap_cmim w=6.5u l=6.5u m=4
xs6pi C6PA V2P P2L P2LB VDD VSS tgate
xs6ni C6NA V2N P2L P2LB VDD VSS tgate
xs6pr C6PA VOCM P1L P1LB VDD VSS tgate
xs6nr C6NA VOCM P1L P1LB VDD VSS tgate
xg6ps C6PB SUMP P2E P2EB VSS vgswitch
xg6ns C6NB SUMN P2E P2EB VSS vgswitch
xg6pr C6PB VICM P1E P1EB VSS vgswitch
xg6nr C6NB VICM P1E P1EB VSS vgswitch
xrstp V2P VOCM RST RSTB VDD VSS tgate
xrstn V2N VOCM RST RSTB VDD VSS tgate
xwsp SUMP VSS cparasitic c=12f
xwsn SUMN VSS cparasitic c=12f
xwop V2P VSS cparasitic c=40f
xwon V2N VSS cparasitic c=40f
xw4pa C4PA VSS cparasitic c=8f
xw4na C4NA VSS cparasitic c=8f
xw4pb C4PB VSS cparasitic c=3f
xw4nb C4NB VSS cparasitic c=3f
xw6pa C6PA VSS cparasitic c=8f
xw6na C6NA VSS cparasitic c=8f
xw6pb C6PB VSS cparasitic c=3f
xw6nb C6NB VSS cparasitic c=3f
.ends half2

* SUPPLY
vsup vdd 0 {vdd}

* REFERENCE DIODES
* Bench-only 0.5 uA sources stand in for the bias cell.
xrbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
ibp vbp 0 0.5u
xrbpc vbpc vbpc vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
ibpc vbpc 0 0.5u
xrbnc vbnc vbnc 0 0 sg13_lv_nmos w=0.25u l=2u ng=1 m=1
ibnc vdd vbnc 0.5u
xrcmb vcmb vcmb 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
icmb vdd vcmb 0.5u

* VICM, VOCM AND INPUTS
* One set for each copy, so the A and B copies share only supplies, reference
* diodes and phase lines.
vicma vicma_src 0 {vicm_level}
ricma vicma_src vicma 1k
xdecapa vicma 0 cap_cmim w=20u l=20u m=1
vocma vocma_src 0 {vocm_level}
rocma vocma_src vocma 10k
rinpa vocma_src inpa 1k
rinna vocma_src inna 1k
vicmb vicmb_src 0 {vicm_level}
ricmb vicmb_src vicmb 1k
xdecapb vicmb 0 cap_cmim w=20u l=20u m=1
vocmb vocmb_src 0 {vocm_level}
rocmb vocmb_src vocmb 10k
rinpb vocmb_src inpb 1k
rinnb vocmb_src innb 1k

* PHASES
* Phase 1 starts at t = 0 and the run stops 2.3 us into phase 1, so each
* source's DC value is its held level. The B copy has the phases swapped and
* is held in phase 2.
vp1e p1e_src 0 pulse({vdd} 0 2.35u 2n 2n 2.646u {period})
vp1eb p1eb_src 0 pulse(0 {vdd} 2.35u 2n 2n 2.646u {period})
vp1l p1l_src 0 pulse({vdd} 0 2.355u 2n 2n 2.641u {period})
vp1lb p1lb_src 0 pulse(0 {vdd} 2.355u 2n 2n 2.641u {period})
vp2e p2e_src 0 pulse(0 {vdd} 2.5u 2n 2n 2.348u {period})
vp2eb p2eb_src 0 pulse({vdd} 0 2.5u 2n 2n 2.348u {period})
vp2l p2l_src 0 pulse(0 {vdd} 2.5u 2n 2n 2.353u {period})
vp2lb p2lb_src 0 pulse({vdd} 0 2.5u 2n 2n 2.353u {period})
rp1e p1e_src p1e 1k
rp1eb p1eb_src p1eb 1k
rp1l p1l_src p1l 1k
rp1lb p1lb_src p1lb 1k
rp2e p2e_src p2e 1k
rp2eb p2eb_src p2eb 1k
rp2l p2l_src p2l 1k
rp2lb p2lb_src p2lb 1k
vrst rst 0 0
vrstb rstb 0 {vdd}

* HELD IN PHASE 1
xa1 vdd 0 inpa inna oa1p oa1n a1p a1n a2p a2n vocma vicma vbp vbpc vbnc vcmb
+ p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb sa1p sa1n ca1 half1
xa2 vdd 0 a1p a1n oa2p oa2n a2p a2n vocma vicma vbp vbpc vbnc vcmb
+ p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb sa2p sa2n ca2 half2
cloadap a2p 0 1p
cloadan a2n 0 1p

* HELD IN PHASE 2
xb1 vdd 0 inpb innb ob1p ob1n b1p b1n b2p b2n vocmb vicmb vbp vbpc vbnc vcmb
+ p2e p2eb p2l p2lb p1e p1eb p1l p1lb rst rstb sb1p sb1n cb1 half1
xb2 vdd 0 b1p b1n ob2p ob2n b2p b2n vocmb vicmb vbp vbpc vbnc vcmb
+ p2e p2eb p2l p2lb p1e p1eb p1l p1lb rst rstb sb2p sb2n cb2 half2
cloadbp b2p 0 1p
cloadbn b2n 0 1p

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
tran 10n $&t_stop 0 20n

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
* combines. The A and B copies are probed together because they share no signal node.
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
  alter @ijb{$ota}p[acmag] = 0
  alter @ijb{$ota}n[acmag] = 0

end
echo op_distance_mv = $op_distance_mv
.endc
.end
