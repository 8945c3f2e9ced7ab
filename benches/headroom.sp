* headroom: Vds - Vdsat of every stack and booster device, at rest and with the outputs at the swing ends
.include ../ip/channel.spice

.param vcm_level=0.9
.param swing=0.15
VDD vdd 0 {vdd}
VCM vcm 0 {vcm_level}
VSETTLE settle_n 0 {vdd}

* band: hp_mode high for the monitoring band, low for the diagnostic band
.param monitoring=1
VHP hp_drive 0 {monitoring * vdd}
RHP hp_drive hp_mode 10k

* channel at rest
IBIAS vdd ibias 1u
VINP electrode_p 0 {vcm_level}
VINN electrode_n 0 {vcm_level}
RSP electrode_p inp 100k
RSN electrode_n inn 100k
XDUT inp inn outp outn vcm ibias settle_n hp_mode vdd 0 channel
.nodeset v(xdut.in_p)={vcm_level} v(xdut.in_n)={vcm_level}
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* amplifier held at the swing ends: out_p low and out_n high by a DC shift in each feedback path
.subckt held out_p out_n vcm ibias settle_n vdd vss
XOTA in_p in_n out_p out_n sn_p sn_n sp_p sp_n gn_p gn_n gp_p gp_n vload vcmfb vtail vdd vss ota
XBNP sn_p vref_n gn_p vb_bp vdd vss booster_p
XBNN sn_n vref_n gn_n vb_bp vdd vss booster_p
XBPP sp_p vref_p gp_p vb_bn vdd vss booster_n
XBPN sp_n vref_p gp_n vb_bn vdd vss booster_n
XCMFB out_p out_n vcm vcmfb vb_cm vdd vss cmfb
XBIAS ibias vcm in_p in_n settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd vss bias
VSHP out_n in_p {swing}
VSHN in_n out_p {swing}
.ends held
IBIASH vdd ibias_held 1u
XHELD held_p held_n vcm ibias_held settle_n vdd 0 held
XCHP held_p 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCHN held_n 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
op
let input_cm_error_mv = 1000 * ((v(xdut.in_p) + v(xdut.in_n)) / 2 - (v(outp) + v(outn)) / 2)
print input_cm_error_mv

* stack and booster devices by model, side p drives out_p
set nfet = ( xota.xmt1 xota.xmip1 xota.xmin1 xbnp.xmd xbnp.xmo xbnn.xmd xbnn.xmo xbpp.xmt xbpp.xmref xbpp.xmsense xbpn.xmt xbpn.xmref xbpn.xmsense xcmfb.xmtp xcmfb.xmtn xcmfb.xmop xcmfb.xmrp xcmfb.xmon xcmfb.xmrn )
set pfet = ( xota.xmlfp1 xota.xmlfn1 xbnp.xmt xbnn.xmt xbnp.xmref xbnp.xmsense xbnn.xmref xbnn.xmsense )
set nfet_lvt = ( xota.xmncp xota.xmncn )
set pfet_lvt = ( xota.xmlcp xota.xmlcn xcmfb.xmds xcmfb.xmdc xota.xmpcp xota.xmpcn xbpp.xmd xbpp.xmo xbpn.xmd xbpn.xmo )

* margins in mV, at rest in the channel and at the swing ends
let minima = vector(2)
let index = 0
foreach place xdut xheld
  let minimum = 1e4
  foreach device $nfet
    let margin = -1e9
    let margin = 1000 * (abs(@m.{$place}.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$place}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "headroom $place $device margin $&margin mV"
    if margin < minimum
      let minimum = margin
    end
  end
  foreach device $nfet_lvt
    let margin = -1e9
    let margin = 1000 * (abs(@m.{$place}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.{$place}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    echo "headroom $place $device margin $&margin mV"
    if margin < minimum
      let minimum = margin
    end
  end
  foreach device $pfet
    let margin = -1e9
    let margin = 1000 * (abs(@m.{$place}.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$place}.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "headroom $place $device margin $&margin mV"
    if margin < minimum
      let minimum = margin
    end
  end
  foreach device $pfet_lvt
    let margin = -1e9
    let margin = 1000 * (abs(@m.{$place}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$place}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "headroom $place $device margin $&margin mV"
    if margin < minimum
      let minimum = margin
    end
  end
  let minima[index] = minimum
  let index = index + 1
end
let rest_min_margin_mv = minima[0]
let swing_min_margin_mv = minima[1]
* A listed device that the netlist lacks leaves its margin at -1e9 mV, where ngspice would carry
* the previous device's margin on, so its place prints no figure.
if rest_min_margin_mv > -1e8
  print rest_min_margin_mv
else
  echo "headroom: a listed device is missing at rest"
end
if swing_min_margin_mv > -1e8
  print swing_min_margin_mv
else
  echo "headroom: a listed device is missing at the swing ends"
end
let swing_out_p = v(held_p)
let swing_out_n = v(held_n)
echo "headroom swing ends out_p $&swing_out_p V out_n $&swing_out_n V"

* node voltages at rest
foreach node in_p sn_p sp_p gn_p gp_p vref_n vref_p vload vcmfb vtail xota.tail xbnp.tail xbpp.tail
  let level = v(xdut.{$node})
  echo "headroom node $node $&level V"
end
foreach node xheld.xcmfb.sensed xheld.vcmfb xheld.xcmfb.tail_p xheld.xcmfb.tail_n xheld.sn_p xheld.sn_n xheld.gn_p xheld.gn_n xheld.xbnp.tail xheld.xbnn.tail
  let level = v({$node})
  echo "headroom swing node $node $&level V"
end
.endc
.end
