slicer offset: raw and trimmed input offset of one mismatch sample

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

* Put the input level on the front end's common mode, behind the CTLE's 300 ohm.
bpos sp 0 v = (v(ctlep) + v(ctlen))/2 + 0.5e-6*v(tracker_slow)
bneg sn 0 v = (v(ctlep) + v(ctlen))/2 - 0.5e-6*v(tracker_slow)
rp sp inp 300
rn sn inn 300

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

* Search settings, in microvolts. Each threshold search starts at zero, widens by doubling until
* the threshold is bracketed and then halves the bracket, to 1 mV for the raw offset and to
* 100 uV at the trim code. Each threshold is then checked by two decisions 1.5 mV or 150 uV
* above it, so that a slicer whose decision does not follow its input is caught. The slicer's
* threshold depends on its previous decision by a few tenths of a millivolt, so every counted
* decision of a search follows a decision forced to 0 by an input 100 mV below, and each
* threshold is the one after a 0. The trim's decisions are not forced, as in the logic.
let resolution = 100
let raw_resolution = 1000
let raw_check_distance = 1500
let raw_reach = 4000
let trim_reach = 400
let range = 200000
let check_distance = 150
let force_distance = 100000
let settle_base = 2
let settle_full = 24
* The trim waits 2 decisions a step where the logic waits 64, to keep 30 samples a corner
* affordable. Its code can then differ from the logic's by a code or two, and the trimmed
* offset is measured at the code it found, after a full wait.
let trim_settle = 2
let probes_limit = 40

* search state: phase 0 raw offset, 1 trim, 2 threshold at the trim code, 3 check, 4 done
let phase = 0
let code = 0
let level_uv = 0
let below = 0
let above = 0
let has_below = 0
let has_above = 0
let reach = raw_reach
let probes = 0
let step = 0
let search = 0
let trim = 0
let raw = 0
let trimmed = 0
let checked = 0
let after_check = 0
let lost = 0
let decisions = 0
let settle = 0
let applied = 0
let primed = 0
let forcing = 0
let discard = 0

echo "measuring the raw offset at code 0"
while phase lt 4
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
    if phase eq 1
      let settle = trim_settle
    end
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
  let discard = (settle gt 0) or ((phase ne 1) and (primed eq 0))
  let forcing = discard and (phase ne 1)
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
    tran 20p 400.2n
  else
    resume
  end
  let last = length(time) - 1
  let decision = q[last] gt vdd[last]/2
  if time[last] lt halt
    echo "search lost: the simulation ended before decision $&decisions"
    let lost = 1
    let phase = 4
  end

  if discard
    if forcing and decision and (settle le 1)
      echo "search lost the threshold of code $&code: a decision forced to 0 came out 1"
      let lost = 1
      let phase = 4
    end
    if settle gt 0
      let settle = settle - 1
    end
    let primed = forcing
  else
    let primed = 0
    * threshold searches at code 0 and at the trim code
    if (phase eq 0) or (phase eq 2)
      let probes = probes + 1
      if decision
        let above = level_uv
        let has_above = 1
      else
        let below = level_uv
        let has_below = 1
      end
      if has_below and has_above
        if above - below le resolution + (phase eq 0)*(raw_resolution - resolution)
          let estimate = (below + above)/2
          if phase eq 0
            let raw = estimate
            echo "code 0 threshold $&raw uV from $&below to $&above"
            let after_check = 1
          else
            let trimmed = estimate
            echo "code $&trim threshold $&trimmed uV from $&below to $&above"
            let after_check = 4
          end
          let level_uv = estimate + check_distance + (phase eq 0)*(raw_check_distance - check_distance)
          let checked = 0
          let phase = 3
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
      if (phase eq 0) or (phase eq 2)
        if (abs(level_uv) gt range) or (probes ge probes_limit)
          echo "search lost the threshold of code $&code after $&probes decisions"
          let lost = 1
          let phase = 4
        end
      end
    else
      if phase eq 1
        * Trim as the logic does: a successive approximation of the signed code plus 128,
        * keeping each bit where the slicer reads 1.
        if decision
          let search = floor(code + 128 + 0.5)
        end
        let step = step + 1
        if step lt 8
          let trial = search + 2^(7 - step)
          let code = max(-127, trial - 128)
        else
          let trim = max(-127, search - 128)
          let code = trim
          echo "trim code $&trim"
          let level_uv = 0
          let reach = trim_reach
          let probes = 0
          let has_below = 0
          let has_above = 0
          let phase = 2
        end
      else
        * check the threshold by two decisions above it
        if decision
          let checked = checked + 1
          if checked ge 2
            let phase = after_check
            if phase eq 1
              echo "trimming"
              let step = 0
              let search = 0
              let code = 0
              let level_uv = 0
            end
          end
        else
          echo "search lost the threshold of code $&code: a decision above it came out wrong"
          let lost = 1
          let phase = 4
        end
      end
    end
  end
end

echo "decisions $&decisions"
if lost eq 0
  let raw_offset_mv = abs(raw)/1000
  let trimmed_offset_mv = abs(trimmed)/1000
  echo "trim_code = $&trim"
  echo "raw_offset_mv = $&raw_offset_mv"
  echo "trimmed_offset_mv = $&trimmed_offset_mv"
end
.endc
.end
