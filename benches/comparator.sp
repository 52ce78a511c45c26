Demtra comparator decisions at half an LSB on the top plate, offset and preamplifier noise
.include ../cells/demtra_comparator.spice
.include include/stimulus.spice

* SUPPLIES
* The logic has its own supply, so vsense reads the comparator alone.
vavdd avdd 0 {vdd}
vsense avdd supply 0
vdvdd dvdd 0 {vdd}

* ENABLE AND BIAS SINK
* Off for the first 10 us, then on. The top level's sink is off while adc_on is low.
von_level on_level 0 dc 0 pwl(0 0 10u 0 10.01u 1)
bon on_source 0 v = {vdd}*v(on_level)
xon on_source dvdd 0 adc_on adc_on_b logic_input
gib ibias 0 on_level 0 210n

* LATCH
* latch = NOT clk: it rises 500 ns after each step of the top plate, from 20.5 us on.
vlatch latch_source 0 pulse(0 {vdd} 20.5u 1n 1n 499n 1u)
xlatch latch_source dvdd 0 latch latch_unused logic_input

* TOP PLATE
* inn sees 1.7 pF to a driven node, as the top plate sees the array's bottom plates. It is
* held at the drive's level until 19.9 us, as the top-plate switch holds it while tracking,
* because the preamplifier's turn-on pulls a floating inn by a few mV. pattern steps by
* +-1 at each rising clock edge, and a positive pattern puts inn below inp. The last four
* trials put half an LSB of the other sign after 149 mV, as a late bit follows the MSB trial.
vinp inp 0 dc 0.9 ac 1
vamplitude amplitude 0 dc 74.5u
voffset offset 0 dc 0
vpattern pattern 0 pwl(0 0 20u 0 20.001u 1 21u 1 22u 1 23u 1 23.001u -1 24u -1 25u -1 26u -1 26.001u 1
+ 27u 1 27.001u -1 28u -1 28.001u 1 29u 1 29.001u -1 30u -1 31u -1 31.001u 1
+ 32u 1 32.001u 2000 33u 2000 33.001u -1 34u -1 34.001u -2000 35u -2000 35.001u 1)
bdrive drive 0 v = 0.9 + v(offset) - v(amplitude)*v(pattern)
ctop inn drive 1.7p
vtrack top_track 0 pwl(0 1 19.9u 1 19.901u 0)
stop inn drive top_track 0 top_switch
.model top_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* DEVICE UNDER TEST
xdut supply 0 adc_on adc_on_b ibias inp inn latch decision decision_b demtra_comparator
xload1 decision 0 0 dvdd dvdd load1 sky130_fd_sc_hd__inv_1
xload2 decision_b 0 0 dvdd dvdd load2 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver is used throughout
option sparse
* With the default tolerances the latch regenerates within one or two time steps, and the
* step, not the input, picks its side. These settings match a run at 20 ps steps.
option method=gear trtol=1 reltol=1e-5
save i(vsense) v(latch) v(decision) v(inn) v(xdut.out_n) v(xdut.out_p) v(avdd)

* DECISIONS
* The loop stays in the transient's own plot.
tran 2n 36u 0 5n
let half = v(avdd)[0]/2
* 1 where inp is above inn, as pattern has it
compose expected values 1 1 1 0 0 0 1 0 1 0 0 1 1 0 0 1
let trials = length(expected)
let wrong = 0
let failed = 0
let worst = 0
let smallest = 1
let previous = 0
let k = 0
while k < trials
  let step_time = 20u + k*1u
  let look_from = step_time + 400n
  let look_to = step_time + 600n
  let before_edge = step_time + 499n
  let trial_end = step_time + 1u
  let edge = -1
  meas tran edge when v(latch)=$&half rise=1 from=$&look_from to=$&look_to
  let read_time = edge + 400n
  let reading = -1
  meas tran reading find v(decision) at=$&read_time
  let top = 0
  meas tran top find v(inn) at=$&before_edge
  let resolved = -1
  if expected[k] > 0.5
    meas tran resolved when v(xdut.out_n)=$&half fall=1 from=$&edge to=$&trial_end
  else
    meas tran resolved when v(xdut.out_p)=$&half fall=1 from=$&edge to=$&trial_end
  end
  if edge < 0 | reading < 0
    let failed = failed + 1
  end
  let difference = abs(top - 0.9)
  if difference < smallest
    let smallest = difference
  end
  let decided = 0
  if reading > half
    let decided = 1
  end
  if expected[k] <> decided
    let wrong = wrong + 1
  end

  * time to a valid decision
  if resolved > 0
    let delay = resolved - edge
    if delay > worst
      let worst = delay
    end
  else
    let worst = 1u
  end
  if k > 0 & decided <> previous
    let toggled = -1
    meas tran toggled when v(decision)=$&half cross=1 from=$&edge to=$&trial_end
    if toggled > 0
      let delay = toggled - edge
      if delay > worst
        let worst = delay
      end
    else
      let worst = 1u
    end
  end
  let previous = decided
  let k = k + 1
end

* SUPPLY CURRENT
let off = -1
let idle = -1
let converting = -1
meas tran off avg i(vsense) from=5u to=10u
meas tran idle avg i(vsense) from=15u to=20u
meas tran converting avg i(vsense) from=20u to=32u
if failed > 0 | off < 0 | idle < 0 | converting < 0
  echo "comparator: $&failed latch edges or decisions not measured, or a supply current not measured"
else
  let decision_ns = worst*1e9
  let step_uv = smallest*1e6
  let off_na = off*1e9
  let idle_ua = idle*1e6
  let converting_ua = converting*1e6
  echo "wrong_decisions = $&wrong"
  echo "decision_ns = $&decision_ns"
  echo "step_uv = $&step_uv"
  echo "supply_off_na = $&off_na"
  echo "supply_idle_ua = $&idle_ua"
  echo "supply_converting_ua = $&converting_ua"
end

* OFFSET
* Bisection on inn over +-2 mV about inp, reading the third decision at each value. The
* bookkeeping stays in the const plot, since every run opens a plot of its own.
alter vamplitude dc = 0
setplot const
let low = -2m
let high = 2m
let iteration = 0
let bisect_failed = 0
let threshold = 0
while iteration < 12
  let middle = (low + high)/2
  alter voffset dc = $&middle
  tran 2n 23u 0 5n
  let bisect_decision = -1
  let bisect_supply = v(avdd)[0]
  meas tran bisect_decision find v(decision) at=22.95u
  set run = $curplot
  setplot const
  let threshold = {$run}.bisect_supply/2
  let reading = {$run}.bisect_decision
  if reading < 0
    let bisect_failed = 1
  end
  * decision high: inn at 0.9 V + middle still reads below inp
  if reading > threshold
    let low = middle
  else
    let high = middle
  end
  let iteration = iteration + 1
end
if bisect_failed > 0 | low <= -2m | high >= 2m
  echo "comparator: offset not found within 2 mV"
else
  let offset_uv = (low + high)/2*1e6
  echo "offset_uv = $&offset_uv"
end

* PREAMPLIFIER NOISE
* An estimate: .noise at the bias point with the latch in reset, the noise between the
* preamplifier's outputs integrated from 1 kHz to 1 GHz and referred to its input by the
* gain at 1 kHz. The preamplifier's own bandwidth ends the integral well below 1 GHz.
alter voffset dc = 0
alter von_level dc = 1
delete all
ac lin 1 1k 1k
let preamp_gain = abs(v(xdut.pre_p) - v(xdut.pre_n))
set gain_run = $curplot
noise v(xdut.pre_p, xdut.pre_n) vinp dec 20 1k 1g
let gain = {$gain_run}.preamp_gain
let preamp_noise_uvrms = onoise_total/gain*1e6
let output_noise_uvrms = onoise_total*1e6
echo "preamp_gain = $&gain"
echo "preamp_output_noise_uvrms = $&output_noise_uvrms"
echo "preamp_noise_uvrms = $&preamp_noise_uvrms"
.endc
.end
