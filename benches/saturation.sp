AALF saturation margin of every saturated device of both OTAs and the bias

.include $ROOT/benches/ota_loads.spice
.include $ROOT/benches/ota_dc_loops.spice

.control
* vds - vdss at the operating point
* PSP103 reports vds and its saturation voltage vdss for both polarities as positive numbers, and its
* instance inside the kit's subcircuit is n.INSTANCE.nsg13_lv_nmos (or pmos). The bias start-up
* devices xkick (off) and xclear (a closed switch) are not meant to be saturated. Diode-connected
* devices are saturated at any current, while in weak inversion vdss exceeds vgs - vth, so their
* vds - vdss is printed and left out of each block's figure.
op

* the OTAs
let smallest = 1
foreach block xota1 xota2
  let lowest = 1
  foreach device xtail xinp xinn xcaspp xcaspn xtopp xtopn xauxtailp xauxinp xauxrefp xauxtailn xauxinn xauxrefn
    let margin = @n.{$block}.xamp.{$device}.nsg13_lv_pmos[vds] - @n.{$block}.xamp.{$device}.nsg13_lv_pmos[vdss]
    let margin_mv = margin*1e3
    echo "margin of {$block}.{$device} in mV: $&margin_mv"
    let lowest = min(lowest, margin)
  end
  foreach device xfoldp xfoldn xcasnp xcasnn xauxloadp xauxloadn
    let margin = @n.{$block}.xamp.{$device}.nsg13_lv_nmos[vds] - @n.{$block}.xamp.{$device}.nsg13_lv_nmos[vdss]
    let margin_mv = margin*1e3
    echo "margin of {$block}.{$device} in mV: $&margin_mv"
    let lowest = min(lowest, margin)
  end
  let lowest_mv = lowest*1e3
  echo "{$block}_saturation_mv = $&lowest_mv"
  let smallest = min(smallest, lowest)
end

* the bias
let lowest = 1
foreach device xrefp1 xarm xsrcn xsrcnc
  let margin = @n.xbias.{$device}.nsg13_lv_pmos[vds] - @n.xbias.{$device}.nsg13_lv_pmos[vdss]
  let margin_mv = margin*1e3
  echo "margin of xbias.$device in mV: $&margin_mv"
  let lowest = min(lowest, margin)
end
foreach device xrefn2 xsinkp xsinkpf xsinkcm xsinkcmf xsinkpcf
  let margin = @n.xbias.{$device}.nsg13_lv_nmos[vds] - @n.xbias.{$device}.nsg13_lv_nmos[vdss]
  let margin_mv = margin*1e3
  echo "margin of xbias.$device in mV: $&margin_mv"
  let lowest = min(lowest, margin)
end
let lowest_mv = lowest*1e3
echo "xbias_saturation_mv = $&lowest_mv"
let smallest_mv = min(smallest, lowest)*1e3
echo "saturation_mv = $&smallest_mv"

* diode-connected devices
foreach device xota1.xamp.xauxdiop xota1.xamp.xauxdion xota2.xamp.xauxdiop xota2.xamp.xauxdion xbias.xrefn1 xbias.xfoldn xbias.xcasnc
  let margin_mv = (@n.{$device}.nsg13_lv_nmos[vds] - @n.{$device}.nsg13_lv_nmos[vdss])*1e3
  echo "margin of diode $device in mV: $&margin_mv"
end
foreach device xbias.xrefp2 xbias.xtail xbias.xtopcm xbias.xcaspc
  let margin_mv = (@n.{$device}.nsg13_lv_pmos[vds] - @n.{$device}.nsg13_lv_pmos[vdss])*1e3
  echo "margin of diode $device in mV: $&margin_mv"
end

* reference current
let reference_ua = @n.xbias.xrefn2.nsg13_lv_nmos[ids]*1e6
echo "reference_ua = $&reference_ua"
.endc

.end
