Lofter osc: lofter_osc trimmed as the tester trims it (1.8 V, 27 C), then run at the corner's supply and temperature
* Run: signoff sim signoff/lofter.toml osc --corner tt --samples 0
* The oscillator has its own supply source (vosc, 0.5 ohm and 100 pF of local decoupling), which is what
* osc_run_ua and osc_idle_na read; the kit buffers around it have theirs (vlog). osc_en and the four trim bits
* come from the test logic: each through a kit buffer (sky130_fd_sc_hd__buf_1), whose input the bench drives
* between vss and the logic supply with 1 ns edges. clk_osc drives a kit buffer's input and 5 fF of wire.
* Each frequency run: osc_en rises at 0.3 us from idle (the operating point, vc discharged), and the
* frequency is 1 / (third - second rising edge of clk_osc at vdd/2): the first cycle is long (vc starts from
* 0 V) and is not counted.
*
* Two modes, from the kit's mismatch switch in the header (MC_MM_SWITCH, read by .csparam): 0 on the corner's
* nominal run, which runs the whole procedure below; 1 on a mismatch sample, whose only row
* (osc_trim_freq_mismatch) reads the trimmed error alone, so the sample runs only what that needs: the trim
* search of step 2 and the chosen code at the corner's condition (step 3's first run). The deck writes its mode
* ("mode 0" or "mode 1") first in osc_pairs.txt, and the measurement follows it.
*
* The tester's procedure (in .control; a run keeps its mismatch sample throughout):
*   1. At the corner's own supply and temperature (the run's start): f at codes 0 and 15 (nominal run only).
*   2. Tester's condition, 1.8 V and 27 C (option temp and the supplies altered in the same run; the device
*      models follow: a run started at 27 C and switched to 85 C gave the same frequency, current and leakage
*      to all printed digits as a run started at 85 C, and back): find the code whose frequency is nearest
*      800 kHz, by narrowing the bracket (lo, hi) of the highest code run below 800 kHz and the lowest run at
*      or above it until the two are neighbours (monotonic in the code by design). That code is the part's.
*      Nominal run: the first probe predicted from step 1 on a period linear in the code, then the neighbour
*      towards 800 kHz, then bisection. Sample run: the first probe at code 14, where the slow corners' parts
*      trim (the corners that the sampled row runs at), then each probe the code nearest the predicted crossing
*      (the period linear in the code: between lo and hi when both are run, else from the one run end with the
*      period at code k = (1 - 0.031 k) times code 0's, as every corner's nominal run gives: code 15's period
*      0.525 to 0.541 of code 0's), kept strictly inside the bracket.
*   3. Back at the corner's condition: f at the chosen code (the trimmed part in use); nominal run only: at
*      code 9 (the design's nominal code: typical's nearest to 800 kHz), and the slowest and fastest codes
*      within 800 kHz +-10% (searched the same way; each boundary holds both its codes' measurements).
*   4. Nominal run only: one run at the chosen code with stops: osc_en falls late in a low phase (6% of a
*      period before the expected third rising edge), rises again 1 us later, and falls again 0.25 period after
*      the expected third edge of that second start (whatever phase that lands in); the run goes on 1.3
*      periods and 0.3 us past the second fall.
* Written: osc_pairs.txt (mode, codes, frequencies, currents; name value) and, on a nominal run, osc_wave.txt
* (step 4: v(osc_en) at the oscillator's pin, v(clk_osc), at the solver's own time points, which close in on
* every edge, so that a glitch cannot fall between samples). Mean currents are meas averages (time integrals)
* over whole periods or idle windows: osc_run_ua over the second period at the chosen code, osc_idle_na before
* the first start and in the last 0.3 us before the restart. Figures: benches/post_osc.py.
* A sample run's trimmed error equals the whole procedure's on the same sample: the same frequency runs of
* the chosen code at both conditions, each from its own operating point (40 samples at ss_cold and at ss_hot,
* run both ways, gave the same figures to all printed digits; Lofter design notes, Oscillator).
*
* Time steps: at most 20 ns (the RC ramps), with reltol 1e-4: at tt, code 9, the period read 1264.8 ns against
* 1265.3 ns at 0.2 ns steps (reltol 1e-3 at 20 ns read up to 1.7% off from cycle to cycle).
.options reltol=1e-4

vosc vosc_s 0 dc {vdd}
rosc vosc_s vdd_osc 0.5
cosc vdd_osc 0 100p
vlog vdd_log 0 dc {vdd}

* stimulus shapes (0 or 1), times set in .control; the buffers' inputs swing between vss and the logic supply
ven en_sh 0 pwl(0 0 0.3u 0 0.301u 1)
ben en_in 0 v=v(vdd_log)*v(en_sh)
vc0 c0 0 dc 0
vc1 c1 0 dc 0
vc2 c2 0 dc 0
vc3 c3 0 dc 0
bt0 t0_in 0 v=v(vdd_log)*v(c0)
bt1 t1_in 0 v=v(vdd_log)*v(c1)
bt2 t2_in 0 v=v(vdd_log)*v(c2)
bt3 t3_in 0 v=v(vdd_log)*v(c3)
xb_en en_in 0 0 vdd_log vdd_log osc_en sky130_fd_sc_hd__buf_1
xb_t0 t0_in 0 0 vdd_log vdd_log trim0 sky130_fd_sc_hd__buf_1
xb_t1 t1_in 0 0 vdd_log vdd_log trim1 sky130_fd_sc_hd__buf_1
xb_t2 t2_in 0 0 vdd_log vdd_log trim2 sky130_fd_sc_hd__buf_1
xb_t3 t3_in 0 0 vdd_log vdd_log trim3 sky130_fd_sc_hd__buf_1

xdut vdd_osc 0 osc_en trim0 trim1 trim2 trim3 clk_osc lofter_osc

* the load: a kit buffer's input (the test logic's receiver) and 5 fF of wire
cw clk_osc 0 5f
xld clk_osc 0 0 vdd_log vdd_log ld sky130_fd_sc_hd__buf_1
cld ld 0 2f

* the run's temperature, read once from the operating point (bench probe, no load)
btemp tprobe 0 v=temper

* the run's mode: the kit's mismatch switch, which signoff's header sets (no default: a run without it fails)
.csparam mm_run={MC_MM_SWITCH}

.save v(clk_osc) v(osc_en) i(vosc) v(tprobe) v(vosc_s)
.control
* --- the corner's own condition, from the operating point
op
let t_op = v(tprobe)
let v_op = v(vosc_s)
set tcorner = "$&t_op"
set vcorner = "$&v_op"
setplot const
let f0 = 800e3
let tstep = 20e-9
let tgrid = 2e-9
let nomcode = 9
* a sample run's first probe, and the period model of its search (period at code k over code 0's: 1 - ka k)
let first = 14
let ka = 0.031
let tcor = $tcorner
let vcor = $vcorner
* fc: f at the corner's condition, ft: at the tester's condition (-1: not run); rc1..rc3: rising edges
let fc = vector(16)*0 - 1
let ft = vector(16)*0 - 1
let rc1 = vector(16)*0 - 1
let rc2 = vector(16)*0 - 1
let rc3 = vector(16)*0 - 1
let irun = vector(16)*0
let tcode = -1
let cslow = -2
let cfast = -2
* the first run: code 0 at the corner on a nominal run, code 14 at the tester's condition on a sample
let cond = 0
let ncond = 0
let ncode = 0
let sample = 0
if mm_run > 0
  let sample = 1
  let ncond = 1
  let ncode = first
end
let more = 1
let nruns = 0
while more > 0
  * --- apply the condition: 0 the corner's, 1 the tester's (1.8 V, 27 C)
  if ncond <> cond
    if ncond > 0
      option temp=27
      alter vosc dc = 1.8
      alter vlog dc = 1.8
    else
      option temp=$tcorner
      alter vosc dc = $vcorner
      alter vlog dc = $vcorner
    end
    let cond = ncond
  end
  if cond > 0
    let vh = 0.9
  else
    let vh = vcor/2
  end
  * --- the trim bits
  let code = ncode
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  * --- run length: the period expected from the nearest code run in either condition, 6% longer for each
  * code below it; with none, 1 / 390 kHz (a bound below the slowest code 0 met, 431 kHz in the ss_cold
  * samples) times the period model at this code (the first run: code 0 on a nominal run, 14 on a sample)
  let test = (1 - ka*code)/390e3
  let best = 99
  let k = 0
  while k < 16
    let fk = ft[k]
    if cond < 1
      let fk = fc[k]
    end
    if fk < 0
      let fk = ft[k] + fc[k] + 1
    end
    if fk > 0
      let dk = abs(k - code)
      if dk < best
        let best = dk
        let test = 1.1/fk
        if k > code
          let test = test * 1.06^(k - code)
        end
      end
    end
    let k = k + 1
  end
  let tstop = 0.9e-6 + 3.0*test
  tran $&tstep $&tstop 0 $&tstep
  meas tran m1 when v(clk_osc)=$&vh rise=1
  meas tran m2 when v(clk_osc)=$&vh rise=2
  meas tran m3 when v(clk_osc)=$&vh rise=3
  meas tran mi avg i(vosc) from=$&m2 to=$&m3
  let nruns = nruns + 1
  if cond > 0
    let ft[code] = 1/(m3 - m2)
  else
    let fc[code] = 1/(m3 - m2)
    let rc1[code] = m1
    let rc2[code] = m2
    let rc3[code] = m3
    let irun[code] = -mi
  end
  * --- what next: the first unknown in order
  let more = 0
  if sample < 1
    if fc[0] < 0
      let ncond = 0
      let ncode = 0
      let more = 1
    end
    if more < 1
      if fc[15] < 0
        let ncond = 0
        let ncode = 15
        let more = 1
      end
    end
  end
  * trim at the tester's condition: lo = highest code run there below 800 kHz, hi = lowest at or above
  if more < 1
    if tcode < 0
      let lo = -1
      let hi = 16
      let k = 0
      let nt = 0
      while k < 16
        if ft[k] > 0
          let nt = nt + 1
          if ft[k] < f0
            if k > lo
              let lo = k
            end
          else
            if k < hi
              let hi = k
            end
          end
        end
        let k = k + 1
      end
      if hi - lo > 1
        let ncond = 1
        let more = 1
        if sample > 0
          * sample run (code 14 ran first): the code nearest the crossing that the runs predict
          if lo > -1
            if hi < 16
              let tpl = 1/ft[lo]
              let tph = 1/ft[hi]
              let kx = lo + (hi - lo)*(tpl - 1/f0)/(tpl - tph)
            else
              let kx = (1 - (1 - ka*lo)*ft[lo]/f0)/ka
            end
          else
            let kx = (1 - (1 - ka*hi)*ft[hi]/f0)/ka
          end
          let ncode = floor(kx + 0.5)
        else
          if nt < 1
            let tp0 = 1/fc[0]
            let tp15 = 1/fc[15]
            let ncode = floor(15*(tp0 - 1/f0)/(tp0 - tp15) + 0.5)
          else
            if nt < 2
              if hi < 16
                let ncode = hi - 1
              else
                let ncode = lo + 1
              end
            else
              let ncode = floor((lo + hi)/2)
            end
          end
        end
        if ncode < 0
          let ncode = 0
        end
        if ncode > 15
          let ncode = 15
        end
        if ncode <= lo
          let ncode = lo + 1
        end
        if ncode >= hi
          let ncode = hi - 1
        end
      else
        if hi > 15
          let tcode = 15
        else
          if lo < 0
            let tcode = 0
          else
            let tcode = hi
            if abs(ft[lo] - f0) < abs(ft[hi] - f0)
              let tcode = lo
            end
          end
        end
      end
    end
  end
  if more < 1
    if fc[tcode] < 0
      let ncond = 0
      let ncode = tcode
      let more = 1
    end
  end
  * the rest of step 3: nominal run only
  if sample < 1
    if more < 1
      if fc[nomcode] < 0
        let ncond = 0
        let ncode = nomcode
        let more = 1
      end
    end
    * slowest code within +-10%: lo = highest code run below 0.9 f0, hi = lowest at or above it
    if more < 1
      if cslow < -1
        let lo = -1
        let hi = 16
        let k = 0
        while k < 16
          if fc[k] > 0
            if fc[k] < 0.9*f0
              if k > lo
                let lo = k
              end
            else
              if k < hi
                let hi = k
              end
            end
          end
          let k = k + 1
        end
        if hi - lo > 1
          let tp0 = 1/fc[0]
          let tp15 = 1/fc[15]
          let ncode = ceil(15*(tp0 - 1/(0.9*f0))/(tp0 - tp15))
          if ncode <= lo
            let ncode = lo + 1
          end
          if ncode >= hi
            let ncode = hi - 1
          end
          if fc[ncode] > 0
            let ncode = floor((lo + hi)/2)
          end
          let ncond = 0
          let more = 1
        else
          let cslow = -1
          if hi < 16
            if fc[hi] <= 1.1*f0
              let cslow = hi
            end
          end
        end
      end
    end
    * fastest code within +-10%: lo = highest code run at or below 1.1 f0, hi = lowest above it
    if more < 1
      if cfast < -1
        let lo = -1
        let hi = 16
        let k = 0
        while k < 16
          if fc[k] > 0
            if fc[k] <= 1.1*f0
              if k > lo
                let lo = k
              end
            else
              if k < hi
                let hi = k
              end
            end
          end
          let k = k + 1
        end
        if hi - lo > 1
          let tp0 = 1/fc[0]
          let tp15 = 1/fc[15]
          let ncode = floor(15*(tp0 - 1/(1.1*f0))/(tp0 - tp15))
          if ncode <= lo
            let ncode = lo + 1
          end
          if ncode >= hi
            let ncode = hi - 1
          end
          if fc[ncode] > 0
            let ncode = floor((lo + hi)/2)
          end
          let ncond = 0
          let more = 1
        else
          let cfast = -1
          if lo > -1
            if fc[lo] >= 0.9*f0
              let cfast = lo
            end
          end
        end
      end
    end
  end
end

* --- what both modes write: the mode, the chosen code, the corner's condition, the running current at the
* chosen code and every code's frequency in both conditions (-1: not run). Vectors that outlive a tran live in
* the plot const (a let while a tran's plot is current makes a vector of that plot, lost at the next tran)
setplot const
let iruncode = irun[tcode]
echo "mode $&sample" > osc_pairs.txt
echo "osc_code $&tcode" >> osc_pairs.txt
echo "vdd $&vcor" >> osc_pairs.txt
echo "temp $&tcor" >> osc_pairs.txt
echo "i_run $&iruncode" >> osc_pairs.txt
echo "runs $&nruns" >> osc_pairs.txt
let k = 0
while k < 16
  let fk = fc[k]
  let gk = ft[k]
  echo "fc_$&k $&fk" >> osc_pairs.txt
  echo "ft_$&k $&gk" >> osc_pairs.txt
  let k = k + 1
end

* --- step 4 (nominal run only): the chosen code with stops, at the corner's condition
if sample < 1
  setplot const
  if cond > 0
    option temp=$tcorner
    alter vosc dc = $vcorner
    alter vlog dc = $vcorner
  end
  let code = tcode
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  let tper = 1/fc[tcode]
  let r3 = rc3[tcode]
  let tf1 = r3 - 0.06*tper
  let tr2 = tf1 + 1e-6
  let tf2 = tr2 + (r3 - 0.3e-6) + 0.25*tper
  let tstop = tf2 + 1.3*tper + 0.3e-6
  let tf1b = tf1 + 1e-9
  let tr2b = tr2 + 1e-9
  let tf2b = tf2 + 1e-9
  alter @ven[pwl] = [ 0 0 0.3e-6 0 0.301e-6 1 $&tf1 1 $&tf1b 0 $&tr2 0 $&tr2b 1 $&tf2 1 $&tf2b 0 ]
  let vh = vcor/2
  tran $&tgrid $&tstop 0 $&tstep
  * idle current: before the start, and in the last 0.3 us of the off time between the two starts
  meas tran iid1 avg i(vosc) from=0.05e-6 to=0.28e-6
  let w1 = tr2 - 0.35e-6
  let w2 = tr2 - 0.05e-6
  meas tran iid2 avg i(vosc) from=$&w1 to=$&w2
  wrdata osc_wave.txt v(osc_en) v(clk_osc)
  let idle1 = -iid1
  let idle2 = -iid2
  echo "nominal_code $&nomcode" >> osc_pairs.txt
  echo "code_slow $&cslow" >> osc_pairs.txt
  echo "code_fast $&cfast" >> osc_pairs.txt
  echo "i_idle_pre $&idle1" >> osc_pairs.txt
  echo "i_idle_off $&idle2" >> osc_pairs.txt
  echo "t_en_rise 0.3e-6" >> osc_pairs.txt
  echo "t_en_fall1 $&tf1" >> osc_pairs.txt
  echo "t_en_rise2 $&tr2" >> osc_pairs.txt
  echo "t_en_fall2 $&tf2" >> osc_pairs.txt
end
.endc
.end
