banlo bank code step: bit 6 switched in and out, off-node recovery on the real bias
* The whole banlo_bank driven by banlo_drivers and biased by banlo_bias, as
* in the macro: IBIAS 50 uA from a bench current source with 20 Mohm beside
* it, EN high through 1 kohm, VOFF and VKP (with their own decaps) from the
* bias block alone. D6 is driven through 1 kohm with 0.2 ns edges: low at
* 10 ns (bit 6's 64 units in: both nodes of each pulled to VSS), high at
* 40 ns (units out: each node recovers to VOFF through its own keeper).
* Other D pins high (their units out, nodes at VOFF). Tank nodes at 0.7 V DC
* (no swing). Figures: the off node's level before the step (a floating node
* would show here), the on level, and the time from the D6 rising edge until
* a node stays within 10 mV of VOFF's final level: node A of unit xb6u0
* (settle_off_ns) and node B of unit xb6u63 (settle_off_b_ns), one unit a
* mismatch sample; the slowest node A and node B of all 64 bit-6 units
* (settle_off_max_ns, settle_off_b_max_ns), printed only when every one of
* them is back in the band by the run's end, and the count of those that
* are not (nodes_unsettled); an unswitched off node's largest excursion and
* VOFF's droop. The run ends 1.5 us after the edge, past the rows' 1 us: a
* probed unit's node still out of the band there voids the run.
* Inner nodes probed (the schematic's names; once the bank is extracted,
* signoff maps xbank.xb6uK.a to the flat net xbank.xb6uK_a): node A and B of
* every bit-6 unit xb6u0..xb6u63, and node A of bit 0's unit xb0u0.
.option num_threads=1
.param t_dn=10n t_up=40n
.include $ROOT/benches/lib/bias_en.inc
VD6 s6 0 pwl(0 {vdd} {t_dn} {vdd} {t_dn+0.2n} 0 {t_up} 0 {t_up+0.2n} {vdd})
RD6 s6 d6 1k
RDH vdd dh 1k
XDRV vdd 0 en dh dh dh dh dh dh d6 on0 on1 on2 on3 on4 on5 on6 banlo_drivers
VTP tp 0 dc 0.7
VTN tn 0 dc 0.7
XBANK tp tn on0 on1 on2 on3 on4 on5 on6 0 voff vkp banlo_bank
.save v(voff) v(vkp) v(d6) v(on6) v(xbank.xb0u0.a)
+ v(xbank.xb6u0.a) v(xbank.xb6u1.a) v(xbank.xb6u2.a) v(xbank.xb6u3.a) v(xbank.xb6u4.a) v(xbank.xb6u5.a) v(xbank.xb6u6.a) v(xbank.xb6u7.a) v(xbank.xb6u8.a) v(xbank.xb6u9.a)
+ v(xbank.xb6u10.a) v(xbank.xb6u11.a) v(xbank.xb6u12.a) v(xbank.xb6u13.a) v(xbank.xb6u14.a) v(xbank.xb6u15.a) v(xbank.xb6u16.a) v(xbank.xb6u17.a) v(xbank.xb6u18.a) v(xbank.xb6u19.a)
+ v(xbank.xb6u20.a) v(xbank.xb6u21.a) v(xbank.xb6u22.a) v(xbank.xb6u23.a) v(xbank.xb6u24.a) v(xbank.xb6u25.a) v(xbank.xb6u26.a) v(xbank.xb6u27.a) v(xbank.xb6u28.a) v(xbank.xb6u29.a)
+ v(xbank.xb6u30.a) v(xbank.xb6u31.a) v(xbank.xb6u32.a) v(xbank.xb6u33.a) v(xbank.xb6u34.a) v(xbank.xb6u35.a) v(xbank.xb6u36.a) v(xbank.xb6u37.a) v(xbank.xb6u38.a) v(xbank.xb6u39.a)
+ v(xbank.xb6u40.a) v(xbank.xb6u41.a) v(xbank.xb6u42.a) v(xbank.xb6u43.a) v(xbank.xb6u44.a) v(xbank.xb6u45.a) v(xbank.xb6u46.a) v(xbank.xb6u47.a) v(xbank.xb6u48.a) v(xbank.xb6u49.a)
+ v(xbank.xb6u50.a) v(xbank.xb6u51.a) v(xbank.xb6u52.a) v(xbank.xb6u53.a) v(xbank.xb6u54.a) v(xbank.xb6u55.a) v(xbank.xb6u56.a) v(xbank.xb6u57.a) v(xbank.xb6u58.a) v(xbank.xb6u59.a)
+ v(xbank.xb6u60.a) v(xbank.xb6u61.a) v(xbank.xb6u62.a) v(xbank.xb6u63.a)
+ v(xbank.xb6u0.b) v(xbank.xb6u1.b) v(xbank.xb6u2.b) v(xbank.xb6u3.b) v(xbank.xb6u4.b) v(xbank.xb6u5.b) v(xbank.xb6u6.b) v(xbank.xb6u7.b) v(xbank.xb6u8.b) v(xbank.xb6u9.b)
+ v(xbank.xb6u10.b) v(xbank.xb6u11.b) v(xbank.xb6u12.b) v(xbank.xb6u13.b) v(xbank.xb6u14.b) v(xbank.xb6u15.b) v(xbank.xb6u16.b) v(xbank.xb6u17.b) v(xbank.xb6u18.b) v(xbank.xb6u19.b)
+ v(xbank.xb6u20.b) v(xbank.xb6u21.b) v(xbank.xb6u22.b) v(xbank.xb6u23.b) v(xbank.xb6u24.b) v(xbank.xb6u25.b) v(xbank.xb6u26.b) v(xbank.xb6u27.b) v(xbank.xb6u28.b) v(xbank.xb6u29.b)
+ v(xbank.xb6u30.b) v(xbank.xb6u31.b) v(xbank.xb6u32.b) v(xbank.xb6u33.b) v(xbank.xb6u34.b) v(xbank.xb6u35.b) v(xbank.xb6u36.b) v(xbank.xb6u37.b) v(xbank.xb6u38.b) v(xbank.xb6u39.b)
+ v(xbank.xb6u40.b) v(xbank.xb6u41.b) v(xbank.xb6u42.b) v(xbank.xb6u43.b) v(xbank.xb6u44.b) v(xbank.xb6u45.b) v(xbank.xb6u46.b) v(xbank.xb6u47.b) v(xbank.xb6u48.b) v(xbank.xb6u49.b)
+ v(xbank.xb6u50.b) v(xbank.xb6u51.b) v(xbank.xb6u52.b) v(xbank.xb6u53.b) v(xbank.xb6u54.b) v(xbank.xb6u55.b) v(xbank.xb6u56.b) v(xbank.xb6u57.b) v(xbank.xb6u58.b) v(xbank.xb6u59.b)
+ v(xbank.xb6u60.b) v(xbank.xb6u61.b) v(xbank.xb6u62.b) v(xbank.xb6u63.b)
.control
set num_threads=1
tran 0.5n 1.54u 0 1n
meas tran m_v_before FIND v(xbank.xb6u0.a) AT=8n
meas tran m_vb_before FIND v(xbank.xb6u63.b) AT=8n
meas tran m_voff_before FIND v(voff) AT=8n
meas tran m_vkp FIND v(vkp) AT=8n
meas tran m_v_on FIND v(xbank.xb6u0.a) AT=38n
meas tran m_voff_end FIND v(voff) AT=1.54u
meas tran m_t_edge WHEN v(d6)=0.9 RISE=1
meas tran m_t_on_edge WHEN v(on6)=0.9 FALL=1
meas tran m_vq_min MIN v(xbank.xb0u0.a) FROM=8n TO=1.54u
meas tran m_vq_max MAX v(xbank.xb0u0.a) FROM=8n TO=1.54u
meas tran m_voff_min MIN v(voff) FROM=8n TO=1.54u
meas tran m_t_fall WHEN v(xbank.xb6u0.a)=0.1 FALL=1
meas tran m_t_dfall WHEN v(d6)=0.9 FALL=1
* every measure must have a result: a failed one keeps an old value
if length(m_t_edge) = 0 | length(m_t_on_edge) = 0 | length(m_t_fall) = 0 | length(m_t_dfall) = 0
  echo "bank_error: a measure failed"
  quit 1
end
if abs(m_v_before - m_voff_before) > 0.01 | abs(m_vb_before - m_voff_before) > 0.01
  echo "bank_error: an off node is not at VOFF before the step"
  quit 1
end
if m_v_on > 0.05
  echo "bank_error: the on node is not pulled down"
  quit 1
end
* each node's settling: the last time after the D6 edge at which it lies
* more than 10 mV from VOFF's final level (time points at most 1 ns apart).
* The node must leave the band after the edge and be inside it at the end.
let vend = m_voff_end
let tedge = m_t_edge
let win = time ge tedge
let tlast = length(time) - 1
let ta = 0
let tb = 0
let nun = 0
set worst_a = none
set worst_b = none
foreach nd xbank.xb6u0.a xbank.xb6u1.a xbank.xb6u2.a xbank.xb6u3.a xbank.xb6u4.a xbank.xb6u5.a xbank.xb6u6.a xbank.xb6u7.a xbank.xb6u8.a xbank.xb6u9.a xbank.xb6u10.a xbank.xb6u11.a
+ xbank.xb6u12.a xbank.xb6u13.a xbank.xb6u14.a xbank.xb6u15.a xbank.xb6u16.a xbank.xb6u17.a xbank.xb6u18.a xbank.xb6u19.a xbank.xb6u20.a xbank.xb6u21.a xbank.xb6u22.a xbank.xb6u23.a
+ xbank.xb6u24.a xbank.xb6u25.a xbank.xb6u26.a xbank.xb6u27.a xbank.xb6u28.a xbank.xb6u29.a xbank.xb6u30.a xbank.xb6u31.a xbank.xb6u32.a xbank.xb6u33.a xbank.xb6u34.a xbank.xb6u35.a
+ xbank.xb6u36.a xbank.xb6u37.a xbank.xb6u38.a xbank.xb6u39.a xbank.xb6u40.a xbank.xb6u41.a xbank.xb6u42.a xbank.xb6u43.a xbank.xb6u44.a xbank.xb6u45.a xbank.xb6u46.a xbank.xb6u47.a
+ xbank.xb6u48.a xbank.xb6u49.a xbank.xb6u50.a xbank.xb6u51.a xbank.xb6u52.a xbank.xb6u53.a xbank.xb6u54.a xbank.xb6u55.a xbank.xb6u56.a xbank.xb6u57.a xbank.xb6u58.a xbank.xb6u59.a
+ xbank.xb6u60.a xbank.xb6u61.a xbank.xb6u62.a xbank.xb6u63.a
  let o = (abs(v($nd) - vend) gt 0.01)*win
  let tl = vecmax(time*o)
  if tl < tedge + 5n
    echo "bank_error: node $nd never left VOFF after the edge"
    quit 1
  end
  if o[tlast] > 0
    echo "not back within 10 mV of VOFF by the run's end: $nd"
    let nun = nun + 1
  end
  if tl > ta
    let ta = tl
    set worst_a = $nd
  end
end
foreach nd xbank.xb6u0.b xbank.xb6u1.b xbank.xb6u2.b xbank.xb6u3.b xbank.xb6u4.b xbank.xb6u5.b xbank.xb6u6.b xbank.xb6u7.b xbank.xb6u8.b xbank.xb6u9.b xbank.xb6u10.b xbank.xb6u11.b
+ xbank.xb6u12.b xbank.xb6u13.b xbank.xb6u14.b xbank.xb6u15.b xbank.xb6u16.b xbank.xb6u17.b xbank.xb6u18.b xbank.xb6u19.b xbank.xb6u20.b xbank.xb6u21.b xbank.xb6u22.b xbank.xb6u23.b
+ xbank.xb6u24.b xbank.xb6u25.b xbank.xb6u26.b xbank.xb6u27.b xbank.xb6u28.b xbank.xb6u29.b xbank.xb6u30.b xbank.xb6u31.b xbank.xb6u32.b xbank.xb6u33.b xbank.xb6u34.b xbank.xb6u35.b
+ xbank.xb6u36.b xbank.xb6u37.b xbank.xb6u38.b xbank.xb6u39.b xbank.xb6u40.b xbank.xb6u41.b xbank.xb6u42.b xbank.xb6u43.b xbank.xb6u44.b xbank.xb6u45.b xbank.xb6u46.b xbank.xb6u47.b
+ xbank.xb6u48.b xbank.xb6u49.b xbank.xb6u50.b xbank.xb6u51.b xbank.xb6u52.b xbank.xb6u53.b xbank.xb6u54.b xbank.xb6u55.b xbank.xb6u56.b xbank.xb6u57.b xbank.xb6u58.b xbank.xb6u59.b
+ xbank.xb6u60.b xbank.xb6u61.b xbank.xb6u62.b xbank.xb6u63.b
  let o = (abs(v($nd) - vend) gt 0.01)*win
  let tl = vecmax(time*o)
  if tl < tedge + 5n
    echo "bank_error: node $nd never left VOFF after the edge"
    quit 1
  end
  if o[tlast] > 0
    echo "not back within 10 mV of VOFF by the run's end: $nd"
    let nun = nun + 1
  end
  if tl > tb
    let tb = tl
    set worst_b = $nd
  end
end
* the probed unit's nodes: node A of xb6u0, node B of xb6u63
let oa = (abs(v(xbank.xb6u0.a) - vend) gt 0.01)*win
let ob = (abs(v(xbank.xb6u63.b) - vend) gt 0.01)*win
if oa[tlast] > 0 | ob[tlast] > 0
  echo "bank_error: the probed unit's node not back within 10 mV of VOFF by the run's end"
  quit 1
end
let settle = (vecmax(time*oa) - tedge)*1e9
let settleb = (vecmax(time*ob) - tedge)*1e9
echo "settle_off_ns = $&settle"
echo "settle_off_b_ns = $&settleb"
echo "nodes_unsettled = $&nun"
if nun = 0
  echo "slowest node A: $worst_a"
  echo "slowest node B: $worst_b"
  let smax = (ta - tedge)*1e9
  let smaxb = (tb - tedge)*1e9
  echo "settle_off_max_ns = $&smax"
  echo "settle_off_b_max_ns = $&smaxb"
end
let tin = (m_t_fall - m_t_dfall)*1e9
let ton = (m_t_on_edge - m_t_edge)*1e9
let dq = max(abs(m_vq_max - m_voff_before), abs(m_vq_min - m_voff_before))*1e3
let dvoff = (m_voff_before - m_voff_min)*1e3
echo "v_offnode_before_v = $&m_v_before"
echo "voff_v = $&m_voff_before"
echo "vkp_v = $&m_vkp"
echo "v_onnode_v = $&m_v_on"
echo "t_in_ns = $&tin"
echo "t_out_edge_ns = $&ton"
echo "quiet_node_dev_mv = $&dq"
echo "voff_droop_mv = $&dvoff"
.endc
.end
