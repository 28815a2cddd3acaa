* hold-phase loop gain of the OTA with its CMFB and the array, differential and common mode

* supply through 1 ohm, as in the stage's fixture, references and hold-phase clocks through 50 ohm
* Through 50 ohm the supply lost 75 mV at 30 MS/s, where the OTA draws 1.5 mA.
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Vrp vrefp_src 0 0.8
Rrp vrefp_src vrefp 50
Vrn vrefn_src 0 0.4
Rrn vrefn_src vrefn 50
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 50
Vin vin_src 0 0.6
Rinp vin_src vinp 50
Rinn vin_src vinn 50
Vlow low_src 0 0
Rlow low_src low 50
Vhigh high_src 0 {vdd}
Rhigh high_src high 50

* blocks
* rate code (01 is 10 MS/s) and power-down off
.param rate=1
Vrate0 rate0 0 {vdd*(rate == 1 || rate == 3)}
Vrate1 rate1 0 {vdd*(rate >= 2)}
Xmodes vdd 0 rate0 rate1 low pdi pdb l0 l0b l1 l1b l2 l2b l3 l3b modes
Xbias vdd 0 vbp vbn vcmref vcmi vdd low high bias
Xota vdd 0 ota_inp ota_inn outp outn cmc_ota vbp low high l0 l0b l1 l1b l2 l2b l3 l3b ota
Xcmfb vdd 0 outp outn vcm vcmref cmc_fb low high high low cmfb

* array in hold: sampling and reset switches open, feedback units closed, every DAC element at
* VCM, trim code 8
Xarray vdd 0 vinp vinn vrefp vrefn vcm vcmi xp xn outp outn low high low low low high low
+ low high low high high low low high low high high low low high low high high low
+ low high low high low high high low array
* estimated wire load on x
Cwxp xp 0 10f
Cwxn xn 0 10f

* next stage, two 100 fF units per side
XLP1 outp 0 cap_cmim w=8.17u l=8.17u
XLP2 outp 0 cap_cmim w=8.17u l=8.17u
XLN1 outn 0 cap_cmim w=8.17u l=8.17u
XLN2 outn 0 cap_cmim w=8.17u l=8.17u
* estimated comparator input and wire load
Cwop outp 0 60f
Cwon outn 0 60f

* Loop breaks, where the stage closes the feedback unit from outp to xp and xn drives the OTA's
* positive input. Each has a series source (voltage injection) and a shunt source (current injection),
* so the loop gain follows from two runs without loading errors. The 1 TH inductors give the DC
* operating point that the p1 reset leaves (x and the bridge nodes at vcmi, outputs shorted at vcm,
* cmc at vcmref) and are open in the sweep.
Vzp ota_inp xn dc 0 ac 0
Izp 0 ota_inp dc 0 ac 0
Vzn ota_inn xp dc 0 ac 0
Izn 0 ota_inn dc 0 ac 0
Vzc cmc_ota cmc_fb dc 0 ac 0
Izc 0 cmc_ota dc 0 ac 0
Lxp xp vcmi 1T
Lxn xn vcmi 1T
Lbp xarray.bp vcmi 1T
Lbn xarray.bn vcmi 1T
Lop outp mid 1T
Lon outn mid 1T
Lcm mid vcm 1T
Lcmc cmc_ota vcmref 1T

* Starting guesses from the operating point at tt. Without them the operating point with the
* extracted array failed at ss_cold (singular matrix on the OTA's sense strings) and the
* transient fallback could settle in a wrong state.
.nodeset v(vbp)=0.64 v(vbn)=0.36 v(vcmref)=0.63 v(vcmi)=0.30 v(xbias.vg)=0.72 v(xbias.rs)=0.084
.nodeset v(xota.tail)=0.74 v(xota.o1a)=0.40 v(xota.o1b)=0.40 v(xota.cm1)=0.40
.nodeset v(xota.vcasn)=0.54 v(xota.xleg0.ca)=0.19 v(xota.xleg0.cb)=0.19 v(xota.xleg0.da)=0.19
.nodeset v(xota.xleg0.db)=0.19 v(xota.xleg0.rc)=0.16 v(xota.xleg1.ca)=0.19 v(xota.xleg1.cb)=0.19
.nodeset v(xota.xleg1.da)=0.19 v(xota.xleg1.db)=0.19 v(xota.xleg1.rc)=0.16
.nodeset v(xota.ra1)=0.40 v(xota.ra2)=0.40 v(xota.ra3)=0.40 v(xota.ra4)=0.40 v(xota.ra5)=0.40
.nodeset v(xota.ra6)=0.40 v(xota.ra7)=0.40 v(xota.rb1)=0.40 v(xota.rb2)=0.40 v(xota.rb3)=0.40
.nodeset v(xota.rb4)=0.40 v(xota.rb5)=0.40 v(xota.rb6)=0.40 v(xota.rb7)=0.40
.nodeset v(outp)=0.60 v(outn)=0.60 v(cmc_ota)=0.63 v(cmc_fb)=0.63 v(xn)=0.30 v(xp)=0.30
.nodeset v(xcmfb.ready)=1.09 v(xcmfb.start)=0 v(xcmfb.startb)=1.17

.control
* Vds - Vdsat of the on legs' loads M3, cascodes M4, M5, M6 and tails
* The legs that are on are read from the decoder's outputs, so a wrong code shows here.
op
foreach group 3 4 5 6 7
  let worst = 1
  let legs_on = 0
  foreach leg 0 1 2 3
    if v(l$leg) > v(vdd) / 2
      let legs_on = legs_on + 1
      if $group = 7
        let margin = @n.xota.xleg{$leg}.xmt.nsg13_lv_pmos[vds] - @n.xota.xleg{$leg}.xmt.nsg13_lv_pmos[vdss]
        if margin < worst
          let worst = margin
        end
      else
        foreach side a b
          let margin = @n.xota.xleg{$leg}.xm{$group}{$side}.nsg13_lv_nmos[vds] - @n.xota.xleg{$leg}.xm{$group}{$side}.nsg13_lv_nmos[vdss]
          if margin < worst
            let worst = margin
          end
        end
      end
    end
  end
  let worst_mv = 1e3 * worst
  if legs_on = 0
    echo "no OTA leg is on"
  else
    if $group = 3
      echo "load_margin_mv = $&worst_mv"
    end
    if $group = 4
      echo "cascode_margin_mv = $&worst_mv"
    end
    if $group = 5
      echo "m5_margin_mv = $&worst_mv"
    end
    if $group = 6
      echo "m6_margin_mv = $&worst_mv"
    end
    if $group = 7
      echo "tail_margin_mv = $&worst_mv"
    end
  end
end

save v(ota_inp) v(ota_inn) v(xp) v(xn) v(outp) v(outn) i(vzp) i(vzn) v(cmc_ota) v(cmc_fb) i(vzc)

* differential, voltage then current injection
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzn[acphase] = 180
ac dec 20 10k 10g
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 180
ac dec 20 10k 10g
alter @izp[acmag] = 0
alter @izn[acmag] = 0

* common mode at cmc
alter @vzc[acmag] = 1
ac dec 20 10k 10g
alter @vzc[acmag] = 0
alter @izc[acmag] = 1
ac dec 20 10k 10g

* loop gains, T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -(ac1.v(xn) - ac1.v(xp)) / (ac1.v(ota_inp) - ac1.v(ota_inn))
let idiff = (ac2.i(vzp) - ac2.i(vzn)) / 2
let ti = idiff / (1 - idiff)
let tdiff = (tv * ti - 1) / (tv + ti + 2)
let tvc = -ac3.v(cmc_fb) / ac3.v(cmc_ota)
let ticm = ac4.i(vzc) / (1 - ac4.i(vzc))
let tcm = (tvc * ticm - 1) / (tvc + ticm + 2)
let gain = (ac1.v(outp) - ac1.v(outn)) / (ac1.v(ota_inp) - ac1.v(ota_inn))
let freq = real(ac1.frequency)

* crossover and margin
* The sweep starts at 10 kHz because gate and junction leakage on x and cmc add a phase lead
* below a few kHz. The margin is 180 less the phase distance from 0 at the first crossover.
* A loop whose gain at 10 kHz is negative (regenerative) prints minus that distance instead.
let npts = length(freq)
foreach mode 1 2
  if $mode = 1
    let t = tdiff
  else
    let t = tcm
  end
  let mg = mag(t)
  let ph = cph(t) * 180 / pi
  let found = 0
  let k = 0
  while k < npts - 1
    if found = 0
      if mg[k] >= 1
        if mg[k + 1] < 1
          let w = log(mg[k]) / (log(mg[k]) - log(mg[k + 1]))
          let fc = exp(log(freq[k]) + w * (log(freq[k + 1]) - log(freq[k])))
          let phc = ph[k] + w * (ph[k + 1] - ph[k])
          let phc = phc - 360 * floor((phc + 180) / 360)
          if real(t[0]) > 0
            let pmc = 180 - abs(phc)
          else
            let pmc = -abs(phc)
          end
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  if found = 1
    if $mode = 1
      let ugf_mhz = fc / 1e6
      let pm_deg = pmc
      echo "pm_deg = $&pm_deg"
      echo "ugf_mhz = $&ugf_mhz"
    else
      let cm_pm_deg = pmc
      let cm_ugf_mhz = fc / 1e6
      echo "cm_pm_deg = $&cm_pm_deg"
      echo "cm_ugf_mhz = $&cm_ugf_mhz"
    end
  else
    echo "no crossover of loop $mode (1 differential, 2 common mode) between 100 Hz and 10 GHz"
  end
end
let dc_gain_db = db(gain[0])
echo "dc_gain_db = $&dc_gain_db"

* differential loop gain for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata loop.dat tdiff
.endc
.end
