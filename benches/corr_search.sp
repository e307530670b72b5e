Lofter corr search: lofter_osc alone, the corner's slowest and fastest trim codes within 800 kHz +-10%
* Run by benches/corr_bench.py (bench corr) behind signoff's header and netlist; it writes corr_codes.txt.
* The oscillator as in bench osc: osc_en and the four trim bits from kit buffers (sky130_fd_sc_hd__buf_1) driven
* between vss and vdd, clk_osc into a kit buffer and 5 fF of wire; the corner's own supply and temperature, no
* mismatch. Search (in .control, one short transient a code): the period at codes 0 and 15, then for each bound a
* first probe predicted from a period linear in the code and bisection between the nearest codes run below and
* above it (the frequency is monotonic in the code by design). The slowest code is the lowest whose frequency is
* at least 0.9 x 800 kHz (-1 if none is within +-10%), the fastest the highest at most 1.1 x 800 kHz.
* Each run: osc_en rises at 0.3 us from idle, and f = 1 / (third - second rising edge of clk_osc at vdd/2) (the
* first cycle is long: vc starts from 0 V). Steps at most 20 ns, reltol 1e-4, as bench osc.
.options reltol=1e-4

vdd vdd 0 {vdd}
vs_en s_en_sh 0 pwl(0 0 0.3u 0 0.301u 1)
bs_en s_en_in 0 v=v(vdd)*v(s_en_sh)
vs0 s_c0 0 dc 0
vs1 s_c1 0 dc 0
vs2 s_c2 0 dc 0
vs3 s_c3 0 dc 0
bs0 s_t0_in 0 v=v(vdd)*v(s_c0)
bs1 s_t1_in 0 v=v(vdd)*v(s_c1)
bs2 s_t2_in 0 v=v(vdd)*v(s_c2)
bs3 s_t3_in 0 v=v(vdd)*v(s_c3)
xsb_en s_en_in 0 0 vdd vdd s_en sky130_fd_sc_hd__buf_1
xsb_t0 s_t0_in 0 0 vdd vdd s_t0 sky130_fd_sc_hd__buf_1
xsb_t1 s_t1_in 0 0 vdd vdd s_t1 sky130_fd_sc_hd__buf_1
xsb_t2 s_t2_in 0 0 vdd vdd s_t2 sky130_fd_sc_hd__buf_1
xsb_t3 s_t3_in 0 0 vdd vdd s_t3 sky130_fd_sc_hd__buf_1
xsrch vdd 0 s_en s_t0 s_t1 s_t2 s_t3 s_clk lofter_osc
cs_clk s_clk 0 5f
xs_ld s_clk 0 0 vdd vdd s_ld sky130_fd_sc_hd__buf_1

.save v(vdd) v(s_clk)
.control
setplot const
let f0 = 800e3
let tstep = 20e-9
op
let vop = v(vdd)
set vcorner = "$&vop"
setplot const
let vh = $vcorner/2
* fc[k]: the search oscillator's frequency at code k (-1: not run)
let fc = vector(16)*0 - 1
let cslow = -2
let cfast = -2
let more = 1
let ncode = 0
let nruns = 0
while more > 0
  let code = ncode
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alter vs0 dc = $&b0
  alter vs1 dc = $&b1
  alter vs2 dc = $&b2
  alter vs3 dc = $&b3
  * run length: the first (long) cycle and two more, at 390 kHz at worst (below any code 0 met)
  let tstop = 0.9e-6 + 3.0/390e3
  tran $&tstep $&tstop 0 $&tstep
  meas tran m2 when v(s_clk)=$&vh rise=2
  meas tran m3 when v(s_clk)=$&vh rise=3
  let fc[code] = 1/(m3 - m2)
  let nruns = nruns + 1
  let more = 0
  if fc[0] < 0
    let ncode = 0
    let more = 1
  end
  if more < 1
    if fc[15] < 0
      let ncode = 15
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
echo "code_slow $&cslow" > corr_codes.txt
echo "code_fast $&cfast" >> corr_codes.txt
echo "search_runs $&nruns" >> corr_codes.txt
let k = 0
while k < 16
  let fk = fc[k]
  echo "fc_$&k $&fk" >> corr_codes.txt
  let k = k + 1
end
.endc
.end
