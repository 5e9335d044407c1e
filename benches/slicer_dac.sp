slicer dac: thresholds of the codes that the logic issues after trimming a 32 mV input offset

* The short form measures the windows where a binary DAC can go wrong. The full form (short=0)
* measures every issued code and costs about 1.7 CPU s a decision, some 90 minutes a corner.
.param short=1 offset=32m
.include $ROOT/lane/rx_lane.sp

* supplies and reference current
vsup vdd 0 {vdd}
vss vss 0 0
iref vdd iref 50u
vcal cal 0 0

* Front end at rest. Its bias cell feeds the DAC, and its outputs set the slicer's common mode.
xfe rxp rxn cal iref ctlep ctlen dbias vdd vss rx_frontend

* tracker input, in microvolts, smoothed to 20 ps edges
vlevel tracker_uv 0 dc 0
rlevel tracker_uv tracker_slow 1k
clevel tracker_slow 0 20f

* Put the input level and the offset on the front end's common mode, behind the CTLE's 300 ohm.
bpos sp 0 v = (v(ctlep) + v(ctlen))/2 + (1e-6*v(tracker_slow) + {offset})/2
bneg sn 0 v = (v(ctlep) + v(ctlen))/2 - (1e-6*v(tracker_slow) + {offset})/2
rp sp inp 300
rn sn inn 300

* bench form and offset, read back by the tracker
vform bench_form 0 {short}
voffset bench_offset_uv 0 {1e6*offset}

* clock, rising edges just before whole nanoseconds
vck ckin 0 pulse(0 {vdd} 0.45n 40p 40p 460p 1n)
xckn ck ckin vss vss sg13_lv_nmos w=9u l=0.13u ng=1 m=1 $ as the clock buffer's last stage
xckp ck ckin vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 m=1 $ as the clock buffer's last stage
cck ck 0 100f $ three more slicers, the divider, two demultiplexers and the clock wire, estimate

* code pins, set as 0 or 1 by the tracker, with 10 ps edges
vsgn sgn_bit 0 dc 0
vm0 m0_bit 0 dc 0
vm1 m1_bit 0 dc 0
vm2 m2_bit 0 dc 0
vm3 m3_bit 0 dc 0
vm4 m4_bit 0 dc 0
vm5 m5_bit 0 dc 0
vm6 m6_bit 0 dc 0
bsgn sgn_set 0 v = {vdd}*v(sgn_bit)
bm0 m0_set 0 v = {vdd}*v(m0_bit)
bm1 m1_set 0 v = {vdd}*v(m1_bit)
bm2 m2_set 0 v = {vdd}*v(m2_bit)
bm3 m3_set 0 v = {vdd}*v(m3_bit)
bm4 m4_set 0 v = {vdd}*v(m4_bit)
bm5 m5_set 0 v = {vdd}*v(m5_bit)
bm6 m6_set 0 v = {vdd}*v(m6_bit)
rsgn sgn_set sgn 1k
rm0 m0_set m0 1k
rm1 m1_set m1 1k
rm2 m2_set m2 1k
rm3 m3_set m3 1k
rm4 m4_set m4 1k
rm5 m5_set m5 1k
rm6 m6_set m6 1k
csgn sgn 0 10f
cm0 m0 0 10f
cm1 m1 0 10f
cm2 m2 0 10f
cm3 m3 0 10f
cm4 m4 0 10f
cm5 m5 0 10f
cm6 m6 0 10f

* slicer and the demultiplexer it drives, whose divided clocks are held low
xdut inp inn ck sgn m0 m1 m2 m3 m4 m5 m6 dbias q vdd vss slicer
xload q ck vss vss word0 word1 word2 word3 vdd vss demux

.option method=gear rshunt=1e10

.control
set num_threads=1

* Search settings, in microvolts. A code's search starts 50 uV below the threshold predicted
* from the codes before it and widens by doubling until the threshold is bracketed, so any step
* is found, then halves the bracket to 100 uV. Every eighth threshold is checked by two
* decisions to one side, so that decisions which do not follow the input are caught.
* The slicer's threshold depends on its previous decision by up to about 1.6 mV at large codes,
* so every counted decision of a search follows a decision forced to 0 by an input 100 mV below,
* and each threshold is the one after a 0. The trim's decisions are not forced, as in the logic.
* Two decisions at the same input after the same forced 0 can still differ with the decisions
* before it, by 0.3 mV at code -113 at fast, and the check then withholds the figures.
let resolution = 100
let first_reach = 4000
let window_reach = 1000
let range = 950000
let check_distance = 150
let force_distance = 100000
let settle_base = 2
let settle_full = 24
let check_every = 8
let probes_per_code = 40
let decision_limit = 8000

* tracker state
let phase = 0
let step = 0
let search = 0
let code = 0
let level_uv = 0
let trim = 0
let form = 0
let count = 0
let issued_count = 0
let index = 0
let lost = 0
let decisions = 0
let settle = 0
let applied = 0
let primed = 0
let forcing = 0
let discard = 0
let probes = 0
let reach = 0
let below = 0
let above = 0
let has_below = 0
let has_above = 0
let estimate = 0
let check_side = 1
let advance = 0
let checked = 0
let codes = vector(300)
let thresholds = vector(300)

echo "trimming the input offset"
while phase lt 3
  * Drive the code pins and the input level. The decisions after a code change only let the
  * DAC bias settle and are not used, as the logic waits before it counts. The wait grows with
  * the number of unit gates that switch.
  if code ne applied
    let switched = 0
    let bit = 0
    while bit lt 7
      let old_bank = (floor(abs(applied)/2^bit) % 2)*(1 + (applied lt 0))
      let new_bank = (floor(abs(code)/2^bit) % 2)*(1 + (code lt 0))
      if old_bank ne new_bank
        let switched = switched + 2^bit
        if (old_bank gt 0) and (new_bank gt 0)
          let switched = switched + 2^bit
        end
      end
      let bit = bit + 1
    end
    let settle = min(settle_full, settle_base + floor((settle_full - settle_base)*switched/127 + 0.999))
  end
  let applied = code
  let magnitude = abs(code)
  let negative = code lt 0
  let bit0 = magnitude % 2
  let bit1 = floor(magnitude/2) % 2
  let bit2 = floor(magnitude/4) % 2
  let bit3 = floor(magnitude/8) % 2
  let bit4 = floor(magnitude/16) % 2
  let bit5 = floor(magnitude/32) % 2
  let bit6 = floor(magnitude/64) % 2
  alter vsgn dc = $&negative
  alter vm0 dc = $&bit0
  alter vm1 dc = $&bit1
  alter vm2 dc = $&bit2
  alter vm3 dc = $&bit3
  alter vm4 dc = $&bit4
  alter vm5 dc = $&bit5
  alter vm6 dc = $&bit6
  let discard = (settle gt 0) or ((phase ge 1) and (primed eq 0))
  let forcing = discard and (phase ge 1)
  let applied_level = level_uv - forcing*force_distance
  alter vlevel dc = $&applied_level

  * Run to 0.7 ns after the next rising clock edge and read q, which the latch holds.
  let decisions = decisions + 1
  let halt = (decisions + 0.7)*1n
  delete all
  stop when time > $&halt
  * The 20 ps step limit keeps the decisions near threshold as a 2 ps run gives them, where
  * 50 ps doubles the spread that one decision leaves on the next.
  if decisions eq 1
    tran 20p 8.002u
  else
    resume
  end
  let last = length(time) - 1
  let decision = q[last] gt vdd[last]/2
  let form = bench_form[last]
  let advance = 0
  if time[last] lt halt
    echo "tracker lost the threshold: the simulation ended before decision $&decisions"
    let lost = 1
    let phase = 3
  end

  if discard
    if forcing and decision and (settle le 1)
      echo "tracker lost the threshold of code $&code: a decision forced to 0 came out 1"
      let lost = 1
      let phase = 3
    end
    if settle gt 0
      let settle = settle - 1
    end
    let primed = forcing
  else
    let primed = 0
    * Trim as the logic does: a successive approximation of the signed code plus 128, keeping
    * each bit where the slicer reads 1.
    if phase eq 0
      if decision
        let search = floor(code + 128 + 0.5)
      end
      let step = step + 1
      if step lt 8
        let trial = search + 2^(7 - step)
        let code = max(-127, trial - 128)
      else
        let trim = max(-127, search - 128)
        echo "trim code $&trim"

        * List the codes to measure in ascending order: those that the saturating sum issues
        * from the trim, in full or in the short form's windows (the ends, the trim, the sign and
        * the carries of bits 3 to 6), then the named codes that are not issued.
        let lowest = max(-127, trim - 127)
        let highest = min(127, trim + 127)
        echo "issued codes from $&lowest to $&highest"
        let count = 0
        let candidate = lowest
        while candidate le highest
          let near = (candidate le lowest + 4) or (candidate ge highest - 4) or (abs(candidate) le 2)
          let near = near or (abs(abs(candidate) - 63.5) le 2) or (abs(abs(candidate) - 31.5) le 2)
          let near = near or (abs(abs(candidate) - 15.5) le 1) or (abs(abs(candidate) - 7.5) le 1)
          let near = near or (abs(candidate - trim) le 1) or (abs(candidate) eq 64)
          if (form eq 0) or near
            let codes[$&count] = candidate
            let count = count + 1
          end
          let candidate = candidate + 1
        end
        let issued_count = count
        if lowest gt -127
          let codes[$&count] = -127
          let count = count + 1
        end
        if highest lt 127
          let codes[$&count] = 127
          let count = count + 1
        end
        echo "measuring $&count codes"
        let index = 0
        let code = codes[0]
        let reach = first_reach
        let level_uv = floor((code - trim)*2500 - reach/2)
        let probes = 0
        let has_below = 0
        let has_above = 0
        let phase = 1
      end
    else
      if phase eq 1
        * threshold search of one code
        let probes = probes + 1
        if decision
          let above = level_uv
          let has_above = 1
        else
          let below = level_uv
          let has_below = 1
        end
        if has_below and has_above
          if above - below le resolution
            let estimate = (below + above)/2
            let thresholds[$&index] = estimate
            echo "code $&code threshold $&estimate uV from $&below to $&above in $&probes decisions"
            if (index % check_every eq 0) or (index eq issued_count - 1) or (index eq count - 1)
              let check_side = -check_side
              let level_uv = estimate + check_side*check_distance
              let checked = 0
              let phase = 2
            else
              let advance = 1
            end
          else
            let level_uv = floor((below + above)/2)
          end
        else
          if has_above
            let level_uv = above - reach
          else
            let level_uv = below + reach
          end
          let reach = 2*reach
        end
        if (phase eq 1) and ((abs(level_uv) gt range) or (probes ge probes_per_code))
          echo "tracker lost the threshold of code $&code after $&probes decisions"
          let lost = 1
          let phase = 3
        end
      else
        if phase eq 2
          * check the threshold by two decisions to one side
          if decision ne (check_side gt 0)
            echo "tracker lost the threshold of code $&code: a decision to one side of it came out wrong"
            let lost = 1
            let phase = 3
          else
            let checked = checked + 1
            if checked ge 2
              let advance = 1
            end
          end
        end
      end
    end

    * Predict the next threshold. An adjacent code takes the step measured where the same
    * magnitude bits last switched, else the last step, and a code after a gap the mean slope.
    if advance
      let index = index + 1
      if index eq issued_count
        echo "tracker finished the issued codes"
      end
      if index ge count
        let phase = 3
      else
        let previous = codes[index - 1]
        let code = codes[index]
        let slope = 2500
        if index ge 2
          let slope = (thresholds[index - 1] - thresholds[0])/(previous - codes[0])
        end
        let reach = window_reach
        if code - previous eq 1
          let reach = resolution
          * Test the index first, because ngspice evaluates both sides of an and.
          if index ge 2
            if codes[index - 2] eq previous - 1
              let slope = thresholds[index - 1] - thresholds[index - 2]
            end
          end
          let switched = 0
          if previous ge 0
            let switched = code
          end
          if code le -1
            let switched = abs(previous)
          end
          if switched gt 0
            let zeros = 0
            while (floor(switched/2)*2 eq switched) and (zeros lt 7)
              let switched = switched/2
              let zeros = zeros + 1
            end
            let shift = 2^(zeros + 1)
            let reference = index - shift
            if reference ge 1
              if (codes[reference] eq code - shift) and (codes[reference - 1] eq previous - shift)
                if (previous - shift ge 0) or (code le -1)
                  let slope = thresholds[reference] - thresholds[reference - 1]
                end
              end
            end
          end
          let slope = max(-4000, min(8000, slope))
        end
        if index ge issued_count
          let nearest = 0
          if abs(code - codes[issued_count - 1]) lt abs(code - codes[0])
            let nearest = issued_count - 1
          end
          let previous = codes[nearest]
          let level_uv = floor(thresholds[nearest] + (code - previous)*slope - reach/2)
        else
          let level_uv = floor(thresholds[index - 1] + (code - previous)*slope - reach/2)
        end
        let probes = 0
        let has_below = 0
        let has_above = 0
        let phase = 1
      end
    end
  end

  if (phase lt 3) and (decisions ge decision_limit)
    echo "tracker lost the threshold of code $&code: $&decisions decisions used"
    let lost = 1
    let phase = 3
  end
end

let last = length(time) - 1
let offset_uv = bench_offset_uv[last]
let simulated_ns = time[last]/1n
echo "input offset $&offset_uv uV"
echo "bench form $&form"
echo "decisions $&decisions in $&simulated_ns ns"
if lost eq 0
  echo "tracker finished"
end
.endc
.end
