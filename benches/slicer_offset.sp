slicer offset: offsets, reach after trim and DAC carries of one mismatch sample

* CTLE output common mode, taken as the supply less 0.25 V (0.95 V at typical)
.param common_mode={vdd - 0.25}

* supplies and reference current
vsup vdd 0 {vdd}
vss vss 0 0
iref vdd iref 50u

* bias cell with the slicer on dref0 and the other references into diode loads
xbias iref nb1 nb2 dref0 dref1 dref2 dref3 vdd vss bias
xref1 dref1 dref1 vss vss sg13_lv_nmos w=2u l=8u ng=1 m=4 $ as a slicer's own diode
xref2 dref2 dref2 vss vss sg13_lv_nmos w=2u l=8u ng=1 m=4 $ as a slicer's own diode
xref3 dref3 dref3 vss vss sg13_lv_nmos w=2u l=8u ng=1 m=4 $ as a slicer's own diode

* input level in microvolts with 20 ps edges, on the CTLE output common mode behind its 300 ohm
vlevel level_uv 0 dc 0
rlevel level_uv input_level 1k
clevel input_level 0 20f
bpos sp 0 v = {common_mode} + 0.5e-6*v(input_level)
bneg sn 0 v = {common_mode} - 0.5e-6*v(input_level)
rp sp inp 300
rn sn inn 300

* Drive the clock like the clock buffer's last stage, rising just before whole nanoseconds. It
* starts low, because an operating point in evaluation leaves the DAC units in triode and their
* gate node, whose time constant is microseconds, off by tens of millivolts for the whole run.
vck ckin 0 pulse({vdd} 0 0.95n 40p 40p 460p 1n)
xckn ck ckin vss vss sg13_lv_nmos w=9u l=0.13u ng=1 m=1
xckp ck ckin vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 m=1
cck ck 0 100f $ three more slicers, the divider, two demultiplexers and the clock wire, estimate

* code pins, set as 0 or 1 by the control section, with 10 ps edges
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

* cycles a sample may use
* Thirty typical samples took 60 to 86 cycles. At slow most decisions near the threshold are
* still resolving at the falling clock edge, and each is followed by a forced 0.
vcycles cycle_budget 0 dc 140

* slicer and the demultiplexer input it drives
xdut inp inn ck sgn m0 m1 m2 m3 m4 m5 m6 dref0 q vdd vss slicer
cq q 0 15f

* Loose tolerances, because the offsets are read to a quarter of a millivolt and the reach to a
* millivolt. The make target carry-check reruns two samples at reltol 1e-4 with a 1 ps step limit
* and reads the carries by decisions there.
.option method=gear rshunt=1e10 reltol=1e-3 trtol=20

.control
set num_threads=1
save time vdd q ck xdut.outp xdut.outn xdut.dp xdut.dn cycle_budget

* search settings in microvolts
* A threshold is bisected until its bracket is no wider than its resolution, and the post
* script holds the same resolutions. The trim leaves the threshold between zero and one DAC
* step below it, so that search starts at -1 mV.
let raw_width = 2000
let raw_resolution = 500
let trimmed_guess = -1000
let trimmed_width = 1000
let trimmed_resolution = 250
let reach_width = 4000
let reach_resolution = 1000
let carry_width = 2000
let carry_pair_width = 500
let carry_resolution = 25
let search_limit = 450000
* A forced 0 lies 3 mV below the highest input that decided 0, or 10 mV below the next trial
* while there is none.
let force_gap = 3000
let force_far = 10000

* codes read after the trim, and the carries read by decisions in the check
compose reach_codes values 64 (-64) 127 (-127)
compose carry_codes values (-64) (-63) (-32) (-31) (-16) (-15) 15 16 31 32 63 64
compose reset_codes values (-127) (-64) (-63) (-32) (-31) (-16) (-15) 0 15 16 31 32 63 64 127
let carry_readings = 0

* settling cycles after a code change
let settle_cycles = 1
let carry_settle_cycles = 2

* cycle budget, read from the cycle_budget source, and the latch's escape level
let cycle_limit = 1
let escape_fraction = 0.5

* Take the drains' operating points in reset at each carry code, before the transient, because
* an operating point after it costs ten times as much. With the clock low the input
* pair is off and each precharge device carries exactly the DAC's current into its drain, so
* the difference of the drain voltages moves with the difference of those currents, the supply
* current of the units being the same at every code.
* The carries mapped from them read low against decisions, so the post script gives only the
* smallest step from them.
let index = 0
while index lt length(reset_codes)
  let code = reset_codes[index]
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
  op
  let drains_uv = 1e6*(v(xdut.dn) - v(xdut.dp))
  let clock_level = v(ck)
  echo reset drains code $&code clock $&clock_level difference $&drains_uv uV
  setplot const
  let index = index + 1
end
echo reset readings finished

* state
let cycle = 0
let applied = 0
let held_sign = 0
let held0 = 0
let held1 = 0
let held2 = 0
let held3 = 0
let held4 = 0
let held5 = 0
let held6 = 0
let phase = 0
let code = 0
let trial = 0
let low = 0
let high = 0
let have_low = 0
let have_high = 0
let width = raw_width
let resolution = raw_resolution
let step = 0
let search = 0
let trim = 0
let raw = 0
let trimmed = 0
let lost = 0
let index = 0
let found0 = 0
let found1 = 0
let found2 = 0
let dac_gain = 2000
let previous_code = 0
let previous_threshold = 0
set kind = raw

* start with a forced 0
let forcing = 1
let waits = 0
let input_uv = trial - force_far

echo bisecting the raw threshold at code 0
while phase lt 9
  * set the code pins
  let current_input = input_uv
  let magnitude = abs(code)
  let negative = code lt 0
  let bit0 = magnitude % 2
  let bit1 = floor(magnitude/2) % 2
  let bit2 = floor(magnitude/4) % 2
  let bit3 = floor(magnitude/8) % 2
  let bit4 = floor(magnitude/16) % 2
  let bit5 = floor(magnitude/32) % 2
  let bit6 = floor(magnitude/64) % 2

  * Hold a new code for its settling cycles before the cycle that counts, one cycle longer where
  * three or more pins change, because the decode's glitch then drives the drains hardest. A
  * pending forced 0 counts as the last of them.
  if code ne applied
    let flipped = (negative ne held_sign) + (bit0 ne held0) + (bit1 ne held1) + (bit2 ne held2)
    let flipped = flipped + (bit3 ne held3) + (bit4 ne held4) + (bit5 ne held5) + (bit6 ne held6)
    let waits = settle_cycles - forcing
    if flipped ge 3
      let waits = carry_settle_cycles - forcing
    end
    let applied = code
  end
  let held_sign = negative
  let held0 = bit0
  let held1 = bit1
  let held2 = bit2
  let held3 = bit3
  let held4 = bit4
  let held5 = bit5
  let held6 = bit6
  alter vsgn dc = $&negative
  alter vm0 dc = $&bit0
  alter vm1 dc = $&bit1
  alter vm2 dc = $&bit2
  alter vm3 dc = $&bit3
  alter vm4 dc = $&bit4
  alter vm5 dc = $&bit5
  alter vm6 dc = $&bit6

  * Run to 230 ps after the falling clock edge, where the demultiplexer samples q, so a decision
  * that reaches q later counts as the 0 that q still holds. The code and the input change there,
  * 270 ps before the rising edge. A code changed this late costs the first cycle after it about
  * 19 ps of escape time at code -2, and the second 0.3 ps (about 10 uV).
  alter vlevel dc = $&input_uv
  let cycle = cycle + 1
  let halt = (cycle + 0.7)*1n
  delete all
  stop when time > $&halt
  if cycle eq 1
    tran 20p 400n 0 20p
  else
    resume
  end
  let last = length(time) - 1
  let cycle_limit = cycle_budget[last]
  if time[last] lt halt
    echo threshold reading stopped: the simulation ended before cycle $&cycle
    let lost = 1
    let phase = 9
  end
  let decision = q[last] gt vdd[last]/2

  * Time the latch's escape from the rising clock edge. A latch that passes neither side's level
  * before the falling edge has not decided, and q then shows how it resolved late or held.
  let edge = (cycle - 0.03)*1n
  let window_end = (cycle + 0.47)*1n
  let first = floor(mean(time lt edge)*length(time) + 0.5)
  let final = floor(mean(time le window_end)*length(time) + 0.5) - 1
  let split = v(xdut.outp)[first,final] - v(xdut.outn)[first,final]
  let stamp = time[first,final]
  let points = length(split)
  let level_v = escape_fraction*vdd[last]
  let low_count = floor(mean(split lt (0 - level_v))*points + 0.5)
  let high_count = floor(mean(split gt level_v)*points + 0.5)
  let latch = 2
  let escaped = 0
  let escape = 0
  if (low_count gt 0) and (high_count eq 0)
    let latch = 0
    let at = points - low_count
    if at gt 0
      if vecmax(split[at,points - 1]) lt (0 - level_v)
        let before = at - 1
        let fraction = (split[before] + level_v)/(split[before] - split[at])
        let escape = 1e12*(stamp[before] + fraction*(stamp[at] - stamp[before]) - edge)
        let escaped = 1
      end
    end
  end
  if (high_count gt 0) and (low_count eq 0)
    let latch = 1
  end

  * log the cycle
  set shown = $kind
  if forcing
    set shown = force
  end
  if waits gt 0
    set shown = settle
  end
  set resolved = none
  if latch lt 2
    set resolved = $&latch
  end
  if escaped
    echo cycle $&cycle $shown code $&code level $&current_input decision $&decision latch $resolved escape $&escape
  else
    echo cycle $&cycle $shown code $&code level $&current_input decision $&decision latch $resolved escape none
  end

  * check the latch against q
  if (latch lt 2) and (latch ne decision)
    echo threshold reading lost code $&code: the latch did not decide as q in cycle $&cycle
    let lost = 1
    let phase = 9
  end

  let stage = phase
  if waits gt 0
    let waits = waits - 1
    let stage = 9
  end
  if forcing and (stage lt 9)
    let stage = 9
    * repeat a force that did not escape to 0, twice as far down
    if decision or (escaped eq 0)
      let input_uv = 2*input_uv - trial
      if abs(input_uv) gt (search_limit + force_far)
        echo threshold reading lost code $&code: no decision forced to 0 down to $&input_uv uV
        let lost = 1
        let phase = 9
      end
    else
      let forcing = 0
      let input_uv = trial
    end
  end

  * Trim as the logic does, by a successive approximation of the signed code plus 128 at zero
  * input that keeps each bit where the slicer reads 1.
  if stage eq 1
    if decision
      let search = code + 128
    end
    let step = step + 1
    if step lt 8
      let code = max(-127, search + 2^(7 - step) - 128)
    else
      let trim = max(-127, search - 128)
      echo trim code $&trim
      let code = trim
      let phase = 2
      set kind = trimmed
      let trial = trimmed_guess
      let width = trimmed_width
      let resolution = trimmed_resolution
      let have_low = 0
      let have_high = 0
      let forcing = 1
      let input_uv = trial - force_far
    end
  end

  * bracket the threshold
  if (stage eq 0) or (stage eq 2) or (stage eq 3) or (stage eq 4)
    if decision
      let high = trial
      let have_high = 1
    else
      let low = trial
      let have_low = 1
    end
    let finished = 0
    if have_low and have_high
      if high - low le resolution
        let finished = 1
      else
        let trial = floor((low + high)/2)
      end
    else
      if have_low
        let trial = low + width
      else
        let trial = high - width
      end
      let width = 2*width
    end
    if abs(trial) gt search_limit
      echo threshold reading lost code $&code: no threshold within $&search_limit uV
      let lost = 1
      let phase = 9
    end

    * A 1, or a latch still deciding at the falling edge, leaves another history than an escape
    * to 0, so the next decision waits for a forced 0.
    let input_uv = trial
    if (decision or (latch eq 2)) and (finished eq 0)
      let forcing = 1
      let input_uv = trial - force_far
      if have_low
        let input_uv = low - force_gap
      end
    end

    if finished and (stage eq 0)
      let raw = (low + high)/2
      echo raw threshold $&raw uV
      let phase = 1
      set kind = trim
      let code = 0
      let input_uv = 0
    end

    * Guess each threshold after the trim from those read before it: code 64 on the gain that
    * the trim gives, -64 on the line through 64 and the trim, +-127 one curvature further out.
    let next = 0
    if finished and (stage eq 2)
      let trimmed = (low + high)/2
      echo trimmed threshold $&trimmed uV
      if abs(trim) ge 8
        let dac_gain = max(300, (trimmed - raw)/trim)
      end
      let phase = 3
      set kind = search
      let index = 0
      let code = reach_codes[0]
      let trial = trimmed + (code - trim)*dac_gain
      let next = 1
    end
    if finished and (stage eq 3)
      let value = (low + high)/2
      echo threshold at code $&code is $&value uV
      if index eq 0
        let found0 = value
        let code = reach_codes[1]
        let slope = dac_gain
        if abs(64 - trim) ge 8
          let slope = (found0 - trimmed)/(64 - trim)
        end
        let trial = trimmed + (code - trim)*slope
      end
      if index eq 1
        let found1 = value
        let dac_gain = (found0 - found1)/128
        let code = reach_codes[2]
        let trial = found0 + 1.1*63*dac_gain
      end
      if index eq 2
        let found2 = value
        let code = reach_codes[3]
        let trial = found1 - (found2 - found0)
      end
      let index = index + 1
      let next = 1
      if index eq 4
        let next = 0
        let phase = 9
        if carry_readings
          let phase = 4
          set kind = read
          let index = 0
          let code = carry_codes[0]
          let trial = trimmed + (code - trim)*dac_gain
          let next = 1
        end
      end
    end
    if finished and (stage eq 4)
      let previous_code = code
      let previous_threshold = (low + high)/2
      echo threshold at code $&code is $&previous_threshold uV
      let index = index + 1
      if index lt length(carry_codes)
        let code = carry_codes[index]
        let trial = trimmed + (code - trim)*dac_gain
        let next = 1
        if code eq (previous_code + 1)
          let trial = previous_threshold + dac_gain
          let next = 2
        end
      else
        let phase = 9
      end
    end
    if next
      let width = reach_width
      let resolution = reach_resolution
      if phase eq 4
        let width = carry_width
        if next eq 2
          let width = carry_pair_width
        end
        let resolution = carry_resolution
      end
      let trial = floor(trial)
      let have_low = 0
      let have_high = 0
      let forcing = 1
      let input_uv = trial - force_far
    end
  end

  if (phase lt 9) and (cycle ge cycle_limit)
    echo threshold reading lost code $&code: $&cycle cycles used
    let lost = 1
    let phase = 9
  end
end
if lost eq 0
  echo readings finished
end

shell python3 $ROOT/benches/slicer_dac.py --simulator-cpu
.endc
.end
