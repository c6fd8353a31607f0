* operating point start
* The closed-loop .op starts from the transient's last point, carried over by a nodeset on every node
* of both OTAs, both CMFBs, the bias and the integrators around them. With nodesets on the summing
* nodes, outputs, cmfb, bias lines and reset dividers alone, Newton failed in 9 of 10 mismatch samples
* at ss_cold and gmin stepping took over. The .control part below sets the levels and reloads the
* circuit, and the .if keeps the nodesets out of the transient's own operating point.
.param tran_start=0
.param start_s1p=0 start_s1n=0 start_s2p=0 start_s2n=0 start_o1p=0 start_o1n=0 start_o2p=0 start_o2n=0
.param start_cm1=0 start_cm2=0 start_a1p=0 start_a1n=0 start_a2p=0 start_a2n=0 start_q2p=0 start_q2n=0
.param start_vbp=0 start_vbpc=0 start_vbnc=0 start_vbn=0 start_vbcm=0 start_vcmo=0 start_vcmi=0
.param start_xota1_tail=0 start_xota1_foldp=0 start_xota1_foldn=0 start_xota1_topp=0 start_xota1_topn=0
.param start_xota1_casgatep=0 start_xota1_casgaten=0 start_xota1_boostp=0 start_xota1_boostn=0
.param start_xota1_auxtailp=0 start_xota1_auxtailn=0 start_xota1_auxmirp=0 start_xota1_auxmirn=0
.param start_xota2_tail=0 start_xota2_foldp=0 start_xota2_foldn=0 start_xota2_topp=0 start_xota2_topn=0
.param start_xota2_casgatep=0 start_xota2_casgaten=0 start_xota2_boostp=0 start_xota2_boostn=0
.param start_xota2_auxtailp=0 start_xota2_auxtailn=0 start_xota2_auxmirp=0 start_xota2_auxmirn=0
.param start_xcmfb1_refop=0 start_xcmfb1_refon=0 start_xcmfb1_refcp=0 start_xcmfb1_refcn=0
.param start_xcmfb1_vreset=0 start_xcmfb1_divtop=0 start_xcmfb1_divbottom=0 start_xcmfb2_refop=0
.param start_xcmfb2_refon=0 start_xcmfb2_refcp=0 start_xcmfb2_refcn=0 start_xcmfb2_vreset=0
.param start_xcmfb2_divtop=0 start_xcmfb2_divbottom=0 start_xbias_degen=0 start_xbias_degen1=0
.param start_xbias_degen2=0 start_xbias_kick=0 start_xbias_nc1=0 start_xbias_nc2=0 start_xbias_nc3=0
.param start_xbias_nc4=0 start_xbias_nc5=0 start_xbias_nc6=0 start_xbias_nc7=0 start_xbias_nc8=0
.param start_xbias_ncasc=0 start_xbias_pc1=0 start_xbias_pc2=0 start_xbias_pc3=0 start_xbias_pc4=0
.param start_xbias_pc5=0 start_xbias_pc6=0 start_xbias_pc7=0 start_xbias_pcmid=0 start_xbias_refn=0
.param start_xbias_refp=0 start_xbias_sinkcm=0 start_xbias_sinkp=0 start_xbias_t1=0 start_xbias_t2=0
.param start_xbias_t3=0 start_xbias_t4=0 start_xbias_t5=0 start_xbias_t6=0 start_xbias_t7=0
.param start_xbias_t9=0 start_xbias_t10=0 start_xbias_t11=0 start_xbias_t13=0 start_xbias_t14=0
.param start_xbias_t15=0
.if (tran_start == 1)
.nodeset v(s1p)={start_s1p} v(s1n)={start_s1n} v(s2p)={start_s2p} v(s2n)={start_s2n} v(o1p)={start_o1p}
.nodeset v(o1n)={start_o1n} v(o2p)={start_o2p} v(o2n)={start_o2n} v(cm1)={start_cm1} v(cm2)={start_cm2}
.nodeset v(a1p)={start_a1p} v(a1n)={start_a1n} v(a2p)={start_a2p} v(a2n)={start_a2n} v(q2p)={start_q2p}
.nodeset v(q2n)={start_q2n} v(vbp)={start_vbp} v(vbpc)={start_vbpc} v(vbnc)={start_vbnc}
.nodeset v(vbn)={start_vbn} v(vbcm)={start_vbcm} v(vcmo)={start_vcmo} v(vcmi)={start_vcmi}
.nodeset v(xota1.xamp.tail)={start_xota1_tail} v(xota1.xamp.foldp)={start_xota1_foldp}
.nodeset v(xota1.xamp.foldn)={start_xota1_foldn} v(xota1.xamp.topp)={start_xota1_topp}
.nodeset v(xota1.xamp.topn)={start_xota1_topn} v(xota1.casgatep)={start_xota1_casgatep}
.nodeset v(xota1.casgaten)={start_xota1_casgaten} v(xota1.boostp)={start_xota1_boostp}
.nodeset v(xota1.boostn)={start_xota1_boostn} v(xota1.xamp.auxtailp)={start_xota1_auxtailp}
.nodeset v(xota1.xamp.auxtailn)={start_xota1_auxtailn} v(xota1.xamp.auxmirp)={start_xota1_auxmirp}
.nodeset v(xota1.xamp.auxmirn)={start_xota1_auxmirn} v(xota2.xamp.tail)={start_xota2_tail}
.nodeset v(xota2.xamp.foldp)={start_xota2_foldp} v(xota2.xamp.foldn)={start_xota2_foldn}
.nodeset v(xota2.xamp.topp)={start_xota2_topp} v(xota2.xamp.topn)={start_xota2_topn}
.nodeset v(xota2.casgatep)={start_xota2_casgatep} v(xota2.casgaten)={start_xota2_casgaten}
.nodeset v(xota2.boostp)={start_xota2_boostp} v(xota2.boostn)={start_xota2_boostn}
.nodeset v(xota2.xamp.auxtailp)={start_xota2_auxtailp} v(xota2.xamp.auxtailn)={start_xota2_auxtailn}
.nodeset v(xota2.xamp.auxmirp)={start_xota2_auxmirp} v(xota2.xamp.auxmirn)={start_xota2_auxmirn}
.nodeset v(xcmfb1.refop)={start_xcmfb1_refop} v(xcmfb1.refon)={start_xcmfb1_refon}
.nodeset v(xcmfb1.refcp)={start_xcmfb1_refcp} v(xcmfb1.refcn)={start_xcmfb1_refcn}
.nodeset v(xcmfb1.vreset)={start_xcmfb1_vreset} v(xcmfb1.divtop)={start_xcmfb1_divtop}
.nodeset v(xcmfb1.divbottom)={start_xcmfb1_divbottom} v(xcmfb2.refop)={start_xcmfb2_refop}
.nodeset v(xcmfb2.refon)={start_xcmfb2_refon} v(xcmfb2.refcp)={start_xcmfb2_refcp}
.nodeset v(xcmfb2.refcn)={start_xcmfb2_refcn} v(xcmfb2.vreset)={start_xcmfb2_vreset}
.nodeset v(xcmfb2.divtop)={start_xcmfb2_divtop} v(xcmfb2.divbottom)={start_xcmfb2_divbottom}
.nodeset v(xbias.degen)={start_xbias_degen} v(xbias.degen1)={start_xbias_degen1}
.nodeset v(xbias.degen2)={start_xbias_degen2} v(xbias.kick)={start_xbias_kick}
.nodeset v(xbias.nc1)={start_xbias_nc1} v(xbias.nc2)={start_xbias_nc2} v(xbias.nc3)={start_xbias_nc3}
.nodeset v(xbias.nc4)={start_xbias_nc4} v(xbias.nc5)={start_xbias_nc5} v(xbias.nc6)={start_xbias_nc6}
.nodeset v(xbias.nc7)={start_xbias_nc7} v(xbias.nc8)={start_xbias_nc8}
.nodeset v(xbias.ncasc)={start_xbias_ncasc} v(xbias.pc1)={start_xbias_pc1}
.nodeset v(xbias.pc2)={start_xbias_pc2} v(xbias.pc3)={start_xbias_pc3} v(xbias.pc4)={start_xbias_pc4}
.nodeset v(xbias.pc5)={start_xbias_pc5} v(xbias.pc6)={start_xbias_pc6} v(xbias.pc7)={start_xbias_pc7}
.nodeset v(xbias.pcmid)={start_xbias_pcmid} v(xbias.refn)={start_xbias_refn}
.nodeset v(xbias.refp)={start_xbias_refp} v(xbias.sinkcm)={start_xbias_sinkcm}
.nodeset v(xbias.sinkp)={start_xbias_sinkp} v(xbias.t1)={start_xbias_t1} v(xbias.t2)={start_xbias_t2}
.nodeset v(xbias.t3)={start_xbias_t3} v(xbias.t4)={start_xbias_t4} v(xbias.t5)={start_xbias_t5}
.nodeset v(xbias.t6)={start_xbias_t6} v(xbias.t7)={start_xbias_t7} v(xbias.t9)={start_xbias_t9}
.nodeset v(xbias.t10)={start_xbias_t10} v(xbias.t11)={start_xbias_t11} v(xbias.t13)={start_xbias_t13}
.nodeset v(xbias.t14)={start_xbias_t14} v(xbias.t15)={start_xbias_t15}
.endif

* saved by the transient beside the nodes that the clocked CMFB needs
.save v(s1p) v(s1n) v(s2p) v(s2n) v(a1p) v(a1n) v(a2p) v(a2n) v(q2p) v(q2n) v(vbp) v(vbpc) v(vbnc)
.save v(vbn) v(vcmi) v(xota1.xamp.tail) v(xota1.xamp.foldp) v(xota1.xamp.foldn) v(xota1.xamp.topp) v(xota1.xamp.topn)
.save v(xota1.casgatep) v(xota1.casgaten) v(xota1.boostp) v(xota1.boostn) v(xota1.xamp.auxtailp)
.save v(xota1.xamp.auxtailn) v(xota1.xamp.auxmirp) v(xota1.xamp.auxmirn) v(xota2.xamp.tail) v(xota2.xamp.foldp) v(xota2.xamp.foldn)
.save v(xota2.xamp.topp) v(xota2.xamp.topn) v(xota2.casgatep) v(xota2.casgaten) v(xota2.boostp) v(xota2.boostn)
.save v(xota2.xamp.auxtailp) v(xota2.xamp.auxtailn) v(xota2.xamp.auxmirp) v(xota2.xamp.auxmirn) v(xcmfb1.refop)
.save v(xcmfb1.refon) v(xcmfb1.refcp) v(xcmfb1.refcn) v(xcmfb1.vreset) v(xcmfb1.divtop)
.save v(xcmfb1.divbottom) v(xcmfb2.refop) v(xcmfb2.refon) v(xcmfb2.refcp) v(xcmfb2.refcn)
.save v(xcmfb2.vreset) v(xcmfb2.divtop) v(xcmfb2.divbottom) v(xbias.degen) v(xbias.degen1)
.save v(xbias.degen2) v(xbias.kick) v(xbias.nc1) v(xbias.nc2) v(xbias.nc3) v(xbias.nc4) v(xbias.nc5)
.save v(xbias.nc6) v(xbias.nc7) v(xbias.nc8) v(xbias.ncasc) v(xbias.pc1) v(xbias.pc2) v(xbias.pc3)
.save v(xbias.pc4) v(xbias.pc5) v(xbias.pc6) v(xbias.pc7) v(xbias.pcmid) v(xbias.refn) v(xbias.refp)
.save v(xbias.sinkcm) v(xbias.sinkp) v(xbias.t1) v(xbias.t2) v(xbias.t3) v(xbias.t4) v(xbias.t5)
.save v(xbias.t6) v(xbias.t7) v(xbias.t9) v(xbias.t10) v(xbias.t11) v(xbias.t13) v(xbias.t14)
.save v(xbias.t15)

.control
* transient's last point
* reset keeps the mismatch and the plots, and drops every alter, option and save made before it, so
* the transfer phase, the tolerance and the full save list are set again.
setplot const
let supply = {$tranplot}.v(vdd)[0]
let last = length({$tranplot}.time) - 1
foreach node s1p s1n s2p s2n o1p o1n o2p o2n cm1 cm2 a1p a1n a2p a2n q2p q2n vbp vbpc vbnc vbn vbcm vcmo vcmi
  let level = {$tranplot}.v({$node})[last]
  alterparam start_{$node} = $&level
end
foreach block xota1 xota2
  foreach node tail foldp foldn topp topn auxtailp auxtailn auxmirp auxmirn
    let level = {$tranplot}.v({$block}.xamp.{$node})[last]
    alterparam start_{$block}_{$node} = $&level
  end
  foreach node casgatep casgaten boostp boostn
    let level = {$tranplot}.v({$block}.{$node})[last]
    alterparam start_{$block}_{$node} = $&level
  end
end
foreach block xcmfb1 xcmfb2
  foreach node refop refon refcp refcn vreset divtop divbottom
    let level = {$tranplot}.v({$block}.{$node})[last]
    alterparam start_{$block}_{$node} = $&level
  end
end
foreach node degen degen1 degen2 kick nc1 nc2 nc3 nc4 nc5 nc6 nc7 nc8 ncasc pc1 pc2 pc3 pc4 pc5 pc6 pc7
  let level = {$tranplot}.v(xbias.{$node})[last]
  alterparam start_xbias_{$node} = $&level
end
foreach node pcmid refn refp sinkcm sinkp t1 t2 t3 t4 t5 t6 t7 t9 t10 t11 t13 t14 t15
  let level = {$tranplot}.v(xbias.{$node})[last]
  alterparam start_xbias_{$node} = $&level
end
alterparam tran_start = 1
reset
delete all
option method=gear reltol=1e-4
alter vp1 dc = 0
alter vp1b dc = supply
alter vp2 dc = supply
alter vp2b dc = 0
alter vrst dc = 0
alter vrstb dc = supply

* operating point method
* Plain Newton starts from the nodesets and converges in a few iterations. From ngspice's own initial
* guess it ended in NaN, and dynamic gmin stepping, which follows a failed attempt, starts from zero at
* a gmin that the nodesets barely steer. When gmin and source stepping fail, ngspice would take the
* end of a short transient as the operating point, which with the 1 TH holds is not a DC one, so that
* fallback is off and an .op that fails stops the bench.
optran 1 1 1 0 10u 0

* dc holds
* Held at a fixed level, the output common mode, which moves thousands of times as far as cmfb, is
* left to a balance of currents. The servo closes that loop at DC, so one .op puts the outputs within a
* few uV of the clocked level, where a bisection of open-loop .op runs needed 30 of them and at ss_cold
* some failed.
setplot const
alter vcmtarget1 dc = target1
alter vcmtarget2 dc = target2
alter vcmhold1 dc = offset1
alter vcmhold2 dc = offset2
op
set opplot = $curplot
setplot const
let hold1 = {$opplot}.v(cmhold1) - {$opplot}.v(vbcm)
let hold2 = {$opplot}.v(cmhold2) - {$opplot}.v(vbcm)
let ota1_cm_error_uv = (({$opplot}.v(o1p) + {$opplot}.v(o1n))/2 - target1)*1e6
let ota2_cm_error_uv = (({$opplot}.v(o2p) + {$opplot}.v(o2n))/2 - target2)*1e6
destroy $opplot

* distance of each hold from the clocked average of cmfb
let cmfb1_hold_uv = (hold1 - offset1)*1e6
let cmfb2_hold_uv = (hold2 - offset2)*1e6
echo "cmfb1_hold_uv = $&cmfb1_hold_uv"
echo "cmfb2_hold_uv = $&cmfb2_hold_uv"
echo "ota1_cm_error_uv = $&ota1_cm_error_uv"
echo "ota2_cm_error_uv = $&ota2_cm_error_uv"
.endc
