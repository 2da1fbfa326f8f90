banlo_cml block bench: from the tank's smallest swing into the divider's divide-by-2: output swing and divide count
* Source: each tank side as a Norton half-tank on a 0.7 V centre tap: a
* sine current into 1.0 pF, 700 ohm parallel loss and a half inductor
* tuned, with the CML's own input (cin_est, 14 fF from cmlcap), to the test
* frequency; the two sides in antiphase. The CML thus sees the tank's own
* impedance (700 ohm at resonance, reactive off it) as its source. Each
* case runs twice: the first run levels the drive so that the smallest
* differential swing at INP-INN over its window is 0.8 V pp (0.2 V
* amplitude a side), the second measures.
* Bias: VBN from a 50 uA source (1 Mohm parallel, own supply) into the bias
* block's diode (nfet_01v8 W=4 L=0.5) with 2 pF decap; VCMB from a 1.1 V
* source through 2 kohm. Reduced bias: reference 40 uA, VCMB 1.0 V.
* Load: cml_latch_load (the divider's first divide-by-2, with wire load).
* Cases: 2.2 and 2.8 GHz at both biases, 2.44 GHz at the nominal bias (the
* figures at 2.44 GHz). 2.44 GHz at the reduced bias is not run: the output
* swing falls monotonically with frequency (vpp_2p2 > vpp_2p44 > vpp_2p8 in
* every run recorded, at every corner and crossing), so the band's ends
* bound it, and the divider is run at both ends at both biases.
* Lengths: the half-tank's envelope settles with 2RC = 1.4 ns, so from
* tm0 = 8 ns (5.7 time constants) the drive is within 0.4% of its final
* amplitude and the levelling takes it from there; the divider starts from
* its load's kick at 0.1 ns. The levelling run stops 3 periods after tm0;
* the measuring run has a 4 ns window after tm0 (8 to 11 periods, so 8 to
* 11 divider intervals, each checked). Against one long run of this deck
* (tm0 = 30 ns, a 30 ns window: 65 to 83 intervals), mismatch seed 1, run
* in ngspice 45 with signoff's corner header: at tt the short run read
* vpp_out_min 1.5155 against 1.5061 V (+0.6%), vpp_out_lowbias 1.2489
* against 1.2423 (+0.5%), cin_ls_ff 14.18 against 14.12, rin_ls_kohm 32.6
* against 32.5; at ss_hot_caplow 1.2503 against 1.2495 (+0.07%), 1.0469
* against 1.0450 (+0.2%), 13.11 against 13.10 fF, 33.5 against 33.3 kohm
* (the short run reads high, likely the gate coupling's last settling: 40
* kohm with 100 fF is about 4.5 ns); the divide count was exact (miscount
* 0) in every case of both. The swing row's margin (0.65 V and more) is
* about 80 times that error. maxstep 3 ps: against 2 ps the swings moved by
* under 0.02% and cin by under 0.01 fF (ss_hot_caplow, seed 1).
* Figures:
*   vpp_out_min       V   smallest one-period pp of OUTP-OUTN, any frequency
*   vpp_out_lowbias   V   the same at the reduced bias
*   vcm_out_v         V   mean output common mode, 2.44 GHz
*   i_cml_ma, i_cml_lowbias_ma  mA  the CML's supply current, 2.44 GHz at
*                     the nominal bias, 2.8 GHz at the reduced bias
*   vtail_v           V   mean first-stage tail node, 2.44 GHz (headroom)
*   cin_ls_ff, rin_ls_kohm  the tank side's load at 0.2 V amplitude from the
*                     fundamental of the INP lead current, 2.44 GHz
*   div_miscount      edges  the divider's count error, worst case: between
*                     the first and the last zero crossing of the first
*                     latch's output (Q1P-Q1N) in the window, each interval
*                     between two successive latch crossings must hold
*                     exactly 2 input (INP-INN) crossings; the figure sums
*                     |n - 2| over the intervals. With fewer than 2 latch
*                     crossings in the window (a divider that stopped) it is
*                     the number of input crossings in the window. 0 when the
*                     load divides by 2; a stopped, halving, following or
*                     slipping divider gives 1 or more.
*   div_ratio_min/max input crossings over latch intervals between the first
*                     and last latch crossing, every case (2 exactly when it
*                     divides; 0 when it stopped)
*   div_intervals_min fewest latch intervals checked in any case
*   vin_pp_min/max, vin_pp_lowbias_min  V  the levelled input swing
*   vpp_2p2 ... vpp_low_2p8  V  each case's output swing
.option num_threads=1
.include $ROOT/benches/lib/cml_latch_load.spice
.param fin=2.44e9 iamp=0.29m iref=50u vcmbv=1.1
.param ctank=1.0p cin_est=14f rtank=700
.param lhalf={1/((2*3.14159265*fin)**2*(ctank+cin_est))}

VDDC vddc 0 {vdd}
VDDL vddl 0 {vdd}
VCT ct 0 0.7
* tank half P
LTP ct inp {lhalf}
RTP ct inp {rtank}
CTP inp 0 {ctank}
ITP 0 inp sin(0 {iamp} {fin} 0 0 0)
* tank half N, antiphase
LTN ct inn {lhalf}
RTN ct inn {rtank}
CTN inn 0 {ctank}
ITN 0 inn sin(0 {iamp} {fin} 0 0 180)
* bias
VDDB vddb 0 {vdd}
IREF vddb vbn {iref}
RREF vddb vbn 1meg
XDB vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CDB vbn 0 2p
VCM vcs 0 {vcmbv}
RCMB vcs vcmb 2k

* zero-volt sense in INP's lead: the current the tank gives the CML
VSNS inp inpc 0
X1 vddc 0 inpc inn outp outn vbn vcmb banlo_cml
XL vddl 0 outp outn cml_latch_load

.save v(inp) v(inn) v(outp) v(outn) i(vddc) v(xl.q1p) v(xl.q1n) i(vsns) v(x1.tail)

.control
set wr_singlescale
let tm0 = 8e-9
let twin = 4e-9
let vtarget = 0.8
* cases: frequency and bias set (0 nominal, 1 reduced)
let ncase = 5
let cf = vector(5)
let cb = vector(5)
let cf[0] = 2.2e9
let cf[1] = 2.44e9
let cf[2] = 2.8e9
let cf[3] = 2.2e9
let cf[4] = 2.8e9
let cb[0] = 0
let cb[1] = 0
let cb[2] = 0
let cb[3] = 1
let cb[4] = 1
let res_o = vector(5)
let res_i = vector(5)
let vcm_n = 0
let icml_n = 0
let icml_l = 0
let vtail_n = 0
let cin_ls = 0
let gin_ls = 0
let divmin = 100
let divmax = 0
let miscount = 0
let nintmin = 1000
let ia = 0.2/700*1.05
let k = 0
while k < ncase
  let ff = cf[k]
  let bset = cb[k]
  if bset = 0
    alterparam iref=50u
    alterparam vcmbv=1.1
  else
    alterparam iref=40u
    alterparam vcmbv=1.0
  end
  let tper = 1/ff
  let pass = 0
  while pass < 2
    if pass = 0
      let tstop = tm0 + 3*tper
    else
      let tstop = tm0 + twin
    end
    alterparam fin = $&ff
    alterparam iamp = $&ia
    reset
    tran 1p $&tstop 0 3p
    linearize v(inp) v(inn) v(outp) v(outn) i(vddc) v(xl.q1p) v(xl.q1n) i(vsns) v(x1.tail)
    let np = floor((tstop - tm0)/tper)
    let vdi = v(inp) - v(inn)
    let vdo = v(outp) - v(outn)
    let dtl = time[1] - time[0]
    let ppi = 10
    let ppo = 10
    let j = 0
    while j < np
      let a = floor((tm0 + j*tper)/dtl)
      let b = floor((tm0 + (j+1)*tper)/dtl)
      let si = vdi[a,b]
      let so = vdo[a,b]
      let pi1 = vecmax(si) - vecmin(si)
      let po1 = vecmax(so) - vecmin(so)
      if pi1 < ppi
        let ppi = pi1
      end
      if po1 < ppo
        let ppo = po1
      end
      let j = j + 1
    end
    if pass = 0
      let ia = ia*vtarget/ppi
    end
    let pass = pass + 1
  end
  let res_o[k] = ppo
  let res_i[k] = ppi
  * the divide count: walk the window's samples; latch crossings of
  * Q1P-Q1N bound intervals, input crossings of INP-INN are counted in each
  let a = floor(tm0/dtl)
  let b = length(time) - 1
  let sq = (v(xl.q1p) - v(xl.q1n)) gt 0
  let sx = vdi gt 0
  let nq = 0
  let nxall = 0
  let nxi = 0
  let nxb = 0
  let mis = 0
  let i = a + 1
  while i <= b
    if sx[i] <> sx[i-1]
      let nxall = nxall + 1
      let nxi = nxi + 1
    end
    if sq[i] <> sq[i-1]
      if nq > 0
        let mis = mis + abs(nxi - 2)
        let nxb = nxb + nxi
      end
      let nq = nq + 1
      let nxi = 0
    end
    let i = i + 1
  end
  if nq < 2
    let mis = nxall
    let rdiv = 0
    let nint = 0
  else
    let nint = nq - 1
    let rdiv = nxb/nint
  end
  echo "case $&ff Hz bias $&bset: vpp_out $&ppo, vin_pp $&ppi, latch intervals $&nint, miscount $&mis, ratio $&rdiv"
  if mis > miscount
    let miscount = mis
  end
  if nint < nintmin
    let nintmin = nint
  end
  if rdiv < divmin
    let divmin = rdiv
  end
  if rdiv > divmax
    let divmax = rdiv
  end
  let a = floor(tm0/dtl)
  let b = length(time) - 1
  if bset = 1
    if ff = 2.8e9
      let iv = i(vddc)
      let icml_l = -mean(iv[a,b])*1000
    end
  end
  if ff = 2.44e9
    let cmo = (v(outp) + v(outn))/2
    let vcm_n = mean(cmo[a,b])
    let iv = i(vddc)
    let icml_n = -mean(iv[a,b])*1000
    let vt = v(x1.tail)
    let vtail_n = mean(vt[a,b])
    let b = a + floor(np*tper/dtl)
    let w0 = 2*3.14159265358979*ff
    let cw = cos(w0*time)
    let sw = sin(w0*time)
    let vv = v(inp)
    let ii = i(vsns)
    let pvc = vv*cw
    let pvs = vv*sw
    let pic = ii*cw
    let pis = ii*sw
    let vc = mean(pvc[a,b])
    let vs = mean(pvs[a,b])
    let ic = mean(pic[a,b])
    let is = mean(pis[a,b])
    let vm2 = vc*vc + vs*vs
    let cin_ls = (ic*vs - is*vc)/vm2/w0*1e15
    let gin_ls = (ic*vc + is*vs)/vm2
  end
  let k = k + 1
end
let vpp_out_min = vecmin(res_o[0,2])
let vpp_out_lowbias = vecmin(res_o[3,4])
let vin_pp_min = vecmin(res_i[0,2])
let vin_pp_max = vecmax(res_i[0,2])
let vin_pp_lowbias_min = vecmin(res_i[3,4])
echo "vpp_out_min = $&vpp_out_min"
echo "vpp_out_lowbias = $&vpp_out_lowbias"
echo "vcm_out_v = $&vcm_n"
echo "i_cml_ma = $&icml_n"
echo "i_cml_lowbias_ma = $&icml_l"
echo "div_miscount = $&miscount"
echo "div_ratio_min = $&divmin"
echo "div_ratio_max = $&divmax"
echo "div_intervals_min = $&nintmin"
echo "vtail_v = $&vtail_n"
if gin_ls > 0
  let rin_ls = 1/gin_ls/1000
else
  let rin_ls = 0
end
echo "cin_ls_ff = $&cin_ls"
echo "rin_ls_kohm = $&rin_ls"
echo "vin_pp_min = $&vin_pp_min"
echo "vin_pp_max = $&vin_pp_max"
echo "vin_pp_lowbias_min = $&vin_pp_lowbias_min"
let vpp_2p2 = res_o[0]
echo "vpp_2p2 = $&vpp_2p2"
let vpp_2p44 = res_o[1]
echo "vpp_2p44 = $&vpp_2p44"
let vpp_2p8 = res_o[2]
echo "vpp_2p8 = $&vpp_2p8"
let vpp_low_2p2 = res_o[3]
echo "vpp_low_2p2 = $&vpp_low_2p2"
let vpp_low_2p8 = res_o[4]
echo "vpp_low_2p8 = $&vpp_low_2p8"
.endc
.end
