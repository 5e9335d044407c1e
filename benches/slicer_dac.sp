slicer dac: thresholds at the carry codes after trimming a 32 mV input offset

.param offset=32m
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
voffset bench_offset_uv 0 {1e6*offset}
bpos sp 0 v = {common_mode} + 0.5*(1e-6*v(input_level) + {offset})
bneg sn 0 v = {common_mode} - 0.5*(1e-6*v(input_level) + {offset})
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

* slicer and the demultiplexer input it drives
xdut inp inn ck sgn m0 m1 m2 m3 m4 m5 m6 dref0 q vdd vss slicer
cq q 0 15f

* The control section limits the time step to 2 ps over the whole cycle, because the reset phase
* sets the drains and the DAC half nodes for the next decision. Against reltol 1e-4 with a 1 ps
* limit, reltol 1e-3 with 2 ps moved the thresholds of 25 codes from -127 to 63 by at most 43 uV
* at typical, at half the CPU time.
.option method=gear rshunt=1e10 reltol=1e-3

.control
set num_threads=1
set step_limit = 2p
save time vdd q xdut.outp xdut.outn bench_offset_uv

* Reading settings in microvolts. A reading holds the input a margin below the threshold that
* the codes before it predict, so every decision is 0 and the history stays fixed, and the code is
* read again where the input lands further than the tolerance from that place. The law's zero
* moves with the distance of its readings: at -127 and typical, readings 2.5 to 5.5 mV below put
* it about 0.4 mV under the decisions, and 1 mV below code 0 the latch escaped 2 ps early.
let margin = 1500
let spread = 1000
let tolerance = 1000
let force = 100000
let large = 60000
let check_distance = 500
let search_low = -500000
let search_high = 500000
let search_width = 8000
let cycle_limit = 500
let reread_limit = 6
* A reading counts only after a cycle whose input lay within this distance of its own, because
* the threshold follows the previous input by up to 20 uV a millivolt.
let steady = 10000
let settle_cycles = 1
let carry_settle_cycles = 2
* A reading whose latch escapes later than this, in ps, or not at all, is taken again with the
* margin doubled and the decisions either side at the new margin, so that every reading and
* check decides well before the clock falls (about 570 ps after the edge at ss and 125 C). The
* law readings then stand a third of the margin apart, because at 6 mV below the threshold with
* 1 mV between them an error of 0.1 ps in the first moved the law's zero by 340 uV.
let late_escape = 480
let margin_start = margin
let margin_limit = 12000
* Where the decisions either side of a gain code's threshold disagree with its readings, the
* escape law has been extrapolated too far. At ff, 1.26 V and 125 C its zero at -127 lay about
* 0.4 mV below the decisions from readings 1.9 to 4.9 mV below, and about 0.2 mV above them from
* readings 1 to 3 mV below. The code is then read again, once, with the margin halved and the
* tolerance at half the new margin (750 and 375 uV from the first margin), and the codes after it
* are read at the margin and tolerance before.
let narrowed = 0
let wide_margin = margin
let wide_tolerance = tolerance
* A code whose readings on the law of the gain code before decide 1 twice after one of them
* decided 0, or do not settle in four, gets its own law from three readings below the last 0,
* once. At ff, 1.26 V and 125 C the law of code -127 put code 0's threshold
* 3 to 8 mV too high.
let reseek = 0
let reseeked = 0
let zero_known = 0
let last_zero = 0
let memory_level = 0
* The sweep stops at the first threshold that lies this far below the code before it.
let fall_limit = 1000

* The reading is the time at which outp - outn passes this fraction of the supply on its way to
* a 0. It follows t = base - tau*ln(d/1 mV) for an input d below the threshold, because the
* latch leaves its balance point exponentially. Starting values of the law, in ps:
let escape_fraction = 0.5
let tau = 35
let base = 380

* state
let cycle = 0
let applied = 0
let current_input = 0
let previous_input = 0
let held_sign = 0
let held0 = 0
let held1 = 0
let held2 = 0
let held3 = 0
let held4 = 0
let held5 = 0
let held6 = 0
let waits = 0
let extra_held = 0
let phase = 0
let task = 0
let step = 0
let search = 0
let trim = 0
let code = 0
let input_uv = 0
let index = 0
let rereads = 0
let low = search_low
let high = search_high
let pending = 0
let accepted = 0
let accepted_escape = 0
let seek_level = 0
let near_escape = 0
let middle_escape = 0
let estimate = 0
let advance = 0
let cycle_phase = 0
let fit_zero = 0
let lost = 0
let overdue = 0
let thresholds = vector(255)
let known = vector(255)*0

* Codes read after the trim: -127 to -123 first, because the threshold drifts by about
* 1 mV over the run as the DAC reference settles and a step must be read from two codes close in
* time, then each magnitude on both sides, the sign flipped between the two so that a carry is
* crossed on one side only, then twelve codes drawn at random that check the law of summed unit
* current, and last the highest and lowest code that the logic can issue after the trim. The
* highest and lowest instance of every carry and one interior instance of each bound the steps
* of all 255 codes.
compose magnitudes values 0 1 2 3 4 8 7 15 16 32 31 63 64 72 71 73 74 75 76 80 79 95 96 112 111 119 120 124 123 125 126 127
compose checks values 106 104 100 70 22 92 12 44 52 66 91 9
let first_code = -127
let first_partners = 4
let check_count = 12
let negative_checks = 6
let read_reach = 1
let position = 0
let order_length = 1

* Predict each code from the nearest code read below it on its side and the weights of the bits
* that differ, each weight taken as the threshold at its power of two less that at code 0. A
* weight not read yet is taken from the other side, or else as one unit more than the bits below.
let weights_up = vector(7)
let weights_down = vector(7)
let known_up = vector(7)*0
let known_down = vector(7)*0
let weights = vector(7)
set kind = trim

echo trimming the input offset
while phase lt 3
  * drive the code pins and the input level
  let previous_input = current_input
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

  * Hold a new code for its settling cycles at the same input before the cycle that counts. A
  * change of three or more pins is held one cycle longer, because the decode's glitch then
  * drives the drains hardest. A sign change from a magnitude of 16 or more swaps as many units
  * between the banks, so it counts as such a change (at fast, -64 to 64 was still settling a
  * cycle later).
  if code ne applied
    let flipped = (negative ne held_sign) + (bit0 ne held0) + (bit1 ne held1) + (bit2 ne held2)
    let flipped = flipped + (bit3 ne held3) + (bit4 ne held4) + (bit5 ne held5) + (bit6 ne held6)
    if (negative ne held_sign) and (magnitude ge 16)
      let flipped = flipped + 2
    end
    let waits = settle_cycles
    let extra_held = 0
    if flipped ge 3
      let waits = carry_settle_cycles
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

  * Run to just after the next falling clock edge, where q holds the decision. The code changes
  * there, and the input 180 ps later, 260 ps before the rising edge, as a data transition would.
  let cycle = cycle + 1
  let halt = (cycle + 0.52)*1n
  if cycle eq 1
    alter vlevel dc = $&input_uv
    delete all
    stop when time > $&halt
    tran 20p 502n 0 $step_limit
  else
    let input_time = (cycle - 0.3)*1n
    delete all
    stop when time > $&input_time
    resume
    alter vlevel dc = $&input_uv
    delete all
    stop when time > $&halt
    resume
  end
  let last = length(time) - 1
  if time[last] lt halt
    echo threshold reading stopped: the simulation ended before cycle $&cycle
    let lost = 1
    let phase = 3
  end
  let decision = q[last] gt vdd[last]/2
  let cycle_phase = phase

  * Time the latch's escape from the rising clock edge. Each side may be passed once only, and
  * a latch that passes neither before the falling edge has not decided.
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
  set shown = $kind
  if waits gt 0
    set shown = settle
  end
  set resolved = none
  if latch lt 2
    set resolved = $&latch
  end
  if escaped
    echo cycle $&cycle $shown code $&code level $&input_uv decision $&decision latch $resolved escape $&escape
  else
    echo cycle $&cycle $shown code $&code level $&input_uv decision $&decision latch $resolved escape none
  end

  if waits gt 0
    let waits = waits - 1

    * A sign change can swing the threshold past the input while the banks swap, so a settling
    * cycle that decided 1 is followed by one more, and the reading still follows a 0.
    if (waits eq 0) and (phase eq 2) and decision and (extra_held eq 0)
      let waits = 1
      let extra_held = 1
    end
  else
    if phase eq 0
      * Trim as the logic does: a successive approximation of the signed code plus 128, keeping
      * each bit where the slicer reads 1.
      if decision
        let search = floor(code + 128 + 0.5)
      end
      let step = step + 1
      if step lt 8
        let code = max(-127, search + 2^(7 - step) - 128)
      else
        let trim = max(-127, search - 128)
        echo trim code $&trim
        let pairs = length(magnitudes) - 1
        let lead = 2 + first_partners
        let order_length = 2*pairs + lead + check_count + 2*read_reach
        let order = vector(order_length)
        let order[0] = first_code
        let entry = 1
        while entry le first_partners
          let order[$&entry] = first_code + entry
          let entry = entry + 1
        end
        let slot = lead - 1
        let order[$&slot] = magnitudes[0]
        let entry = 1
        let side = 1
        while entry le pairs
          let slot = 2*entry + lead - 2
          let order[$&slot] = side*magnitudes[entry]
          let slot = 2*entry + lead - 1
          let order[$&slot] = 0 - side*magnitudes[entry]
          let side = 0 - side
          let entry = entry + 1
        end

        * checks, the first ones negative
        let entry = 0
        while entry lt check_count
          let slot = 2*pairs + lead + entry
          let order[$&slot] = checks[entry]*(1 - 2*(entry lt negative_checks))
          let entry = entry + 1
        end

        * reach of the trimmed slicer
        if read_reach
          let slot = order_length - 2
          let order[$&slot] = min(127, trim + 127)
          let slot = order_length - 1
          let order[$&slot] = max(-127, trim - 127)
        end
        let code = order[0]
        let index = code + 127
        let input_uv = floor((search_low + search_high)/2)
        let phase = 1
        set kind = search
      end
    else
      if phase eq 1
        * Bracket the first threshold by decisions, a forced 0 following every 1.
        if task eq 1
          if decision
            echo threshold reading lost code $&code: the input at $&input_uv uV decided 1, below the search range
            let lost = 1
            let phase = 3
          end
          let task = 0
          set kind = search
        else
          if decision
            let high = input_uv
            let task = 1
            set kind = force
          else
            let low = input_uv
          end
        end
        if phase eq 1
          if high - low le search_width
            if task eq 1
              let input_uv = search_low
            else
              let input_uv = low - margin
              let phase = 2
              let task = 15
              set kind = seek
            end
          else
            if task eq 1
              let input_uv = search_low
            else
              let input_uv = floor((low + high)/2)
            end
          end
        end
      else
        * find readings that escaped too late to count
        let overdue = 0
        if (decision eq 0) and ((task eq 15) or (task eq 14) or (task eq 8) or (task eq 0))
          if (latch eq 2) or ((latch eq 0) and escaped and (escape gt late_escape))
            let overdue = 1
          end
        end

        * After the forced 0 far below, the threshold can lie lower than the bracket's 0 put it,
        * so a skipped cycle of the seek that does not escape to 0 reads further below too.
        if ((task eq 15) or (task eq 14)) and (decision or (latch eq 2))
          let overdue = 1
        end

        * A check whose q decides as expected while its latch has not split by the window's end
        * decided as the clock fell. At ss, 1.14 V and -40 C a decision 3 mV above the threshold of
        * code -127 split the latch 3 ps after the window, so the code is read again further below
        * and checked at the new margin.
        if (latch eq 2) and (((task eq 11) and (decision eq 0)) or ((task eq 12) and decision))
          let overdue = 1
        end

        * Every cycle of a reading must decide 0 with the latch, and its q must agree.
        let reading = (task eq 15) or (task eq 14) or (task eq 8) or (task eq 9) or (task eq 10) or (task eq 2) or (task eq 3) or (task eq 13) or (task eq 5) or (task eq 7)
        if (task eq 0) and (decision eq 0) and (latch ne 2)
          let reading = 1
        end
        if reading and (overdue eq 0)
          if (escaped eq 0) or (decision ne 0)
            echo threshold reading lost code $&code: no escape to 0 in the reading of cycle $&cycle
            let lost = 1
            let phase = 3
          end
        end
        if (latch ne decision) and ((task ne 0) or (latch ne 2)) and (overdue eq 0)
          echo threshold reading lost code $&code: the latch did not decide as q in cycle $&cycle
          let lost = 1
          let phase = 3
        end
      end
    end

    * Fit the escape law through three readings a spread apart. The ratio of the two gaps fixes
    * the distance of the highest reading from the threshold, and the first gap then gives tau.
    if (cycle_phase eq 2) and (phase eq 2) and ((task eq 10) or (task eq 3))
      let gap_near = near_escape - middle_escape
      let gap_far = middle_escape - escape
      if (gap_near gt 0) and (gap_far gt 0) and (gap_far lt gap_near)
        let ratio = gap_far/gap_near
        let nearer = 1
        let farther = 1e7
        let turn = 0
        while turn lt 60
          let centre = sqrt(nearer*farther)
          let trial = ln(1 + spread/(centre + spread))/ln(1 + spread/centre)
          if trial lt ratio
            let nearer = centre
          else
            let farther = centre
          end
          let turn = turn + 1
        end
        let distance = sqrt(nearer*farther)
        let tau = gap_near/ln(1 + spread/distance)
        let base = near_escape + tau*ln(distance/1000)
        let fit_zero = seek_level + distance
      else
        echo threshold reading lost code $&code: the escape times do not follow the input
        let lost = 1
        let phase = 3
      end
    end

    if (cycle_phase eq 2) and (phase eq 2) and overdue
      let advance = 0
      if margin ge margin_limit
        if (task eq 11) or (task eq 12)
          echo threshold reading lost code $&code: a check $&check_distance uV from the threshold did not split the latch before the clock fell
        else
          echo threshold reading lost code $&code: no escape to 0 by $&late_escape ps with the input $&margin uV below the threshold
        end
        let lost = 1
        let phase = 3
      else
        * Read further below, from the bracket in the seek, from the last reading in the sweep and
        * from the readings' threshold after a check.
        let margin = 2*margin
        let check_distance = margin
        let spread = max(spread, floor(margin/3))
        echo reading margin $&margin uV from code $&code
        if task eq 0
          if latch eq 0
            let input_uv = floor(input_uv + 1000*exp((base - escape)/tau) - margin)
          else
            let input_uv = floor(input_uv - margin)
          end
        else
          if (task eq 11) or (task eq 12)
            let input_uv = floor(thresholds[index] - margin)
            set kind = seek
          else
            let input_uv = low - margin
          end
          let task = 14
        end
      end
    end

    if (cycle_phase eq 2) and (phase eq 2) and (overdue eq 0)
      let advance = 0
      if task eq 15
        * The first two cycles below the bracket follow a forced 0 far below, so they are not
        * read. At ss and 125 C the second still escaped about 1 ps early, which is enough to
        * throw the three-point fit off by 25 mV.
        let task = 14
      else
      if task eq 14
        let task = 8
      else
      if task eq 8
        * three readings below the first bracket give the first law
        let seek_level = input_uv
        let near_escape = escape
        let input_uv = input_uv - spread
        let task = 9
      else
        if task eq 9
          let middle_escape = escape
          let input_uv = input_uv - spread
          let task = 10
        else
          if task eq 10
            let input_uv = floor(fit_zero - margin)
            let task = 0
            set kind = read
          else
            if task eq 0
              * Sweep reading, read again where the input is not just below the threshold. A
              * latch that has not decided when the clock falls was read too close to it.
              * Step down twice as far at each 1, since a code predicted from its bit weights
              * may lie several millivolts off.
              if decision or (latch eq 2)
                let rereads = rereads + 1
                let pending = floor(input_uv - margin*2^rereads)
                let input_uv = input_uv - force
                let task = 1
                set kind = force
                if (rereads ge 2) and (reseeked eq 0) and zero_known
                  let reseeked = 1
                  let reseek = 1
                end
              else
                let zero_known = 1
                let last_zero = input_uv
                let estimate = input_uv + 1000*exp((base - escape)/tau)
                if abs(estimate) gt 500000
                  echo threshold reading lost code $&code: the reading puts the threshold at $&estimate uV, outside the input range
                  let lost = 1
                  let phase = 3
                end
                if (abs(input_uv - estimate + margin) gt tolerance) or (abs(input_uv - previous_input) gt steady)
                  let rereads = rereads + 1
                  let input_uv = floor(estimate - margin)
                  if (rereads ge 4) and (reseeked eq 0)
                    echo reading code $&code from below with its own escape law
                    let reseeked = 1
                    let rereads = 0
                    let input_uv = last_zero
                    let low = last_zero + margin
                    let task = 15
                    set kind = seek
                  end
                else
                  let accepted = input_uv
                  let accepted_escape = escape
                  let thresholds[$&index] = estimate
                  let advance = 1
                  if (code eq -127) or (code eq -64) or (code eq 0) or (code eq 64) or (code eq 127)
                    let advance = 0
                    let seek_level = accepted
                    let near_escape = escape
                    let input_uv = accepted - spread
                    let task = 2
                    set kind = gain
                  end
                end
              end
              if rereads gt reread_limit
                echo threshold reading lost code $&code: $&rereads readings did not settle below the threshold
                let lost = 1
                let phase = 3
              end
            else
              if task eq 1
                if decision
                  echo threshold reading lost code $&code: a decision forced to 0 came out 1
                  let lost = 1
                  let phase = 3
                end
                let input_uv = pending
                let task = 0
                set kind = read
                if reseek
                  * Fit the code's own law from below, as for the first code.
                  echo reading code $&code from below with its own escape law
                  let reseek = 0
                  let rereads = 0
                  let input_uv = last_zero
                  let low = last_zero + margin
                  let task = 15
                  set kind = seek
                end
              else
                if task eq 2
                  let middle_escape = escape
                  let input_uv = accepted - 2*spread
                  let task = 3
                else
                  if task eq 3
                    * The law again from the three readings. Where the first of them was not a
                    * margin below the law's zero, the code is read again, or else a fourth reading
                    * checks the law.
                    if abs(accepted - fit_zero + margin) gt tolerance
                      let rereads = rereads + 1
                      let input_uv = floor(fit_zero - margin)
                      let task = 0
                      set kind = read
                      if rereads gt reread_limit
                        echo threshold reading lost code $&code: $&rereads readings did not settle below the threshold
                        let lost = 1
                        let phase = 3
                      end
                    else
                      let thresholds[$&index] = fit_zero
                      let input_uv = accepted - 3*spread
                      let task = 13
                    end
                  else
                    if task eq 13
                      let input_uv = floor(thresholds[index] - check_distance)
                      let task = 11
                      set kind = below
                    else
                      if task eq 11
                        * decisions just either side of the threshold that the readings give
                        if decision
                          if narrowed
                            echo threshold reading lost code $&code: a decision $&check_distance uV below the reading's threshold came out 1
                            let lost = 1
                            let phase = 3
                          else
                            let narrowed = 1
                            let wide_margin = margin
                            let wide_tolerance = tolerance
                            let margin = floor(margin/2)
                            let tolerance = floor(margin/2)
                            echo threshold check missed at code $&code: a decision $&check_distance uV below the threshold of the readings came out 1 and the margin is now $&margin uV
                            let rereads = 0
                            let pending = floor(thresholds[index] - check_distance - 2*margin)
                            let input_uv = input_uv - force
                            let task = 1
                            set kind = force
                          end
                        else
                          let input_uv = floor(thresholds[index] + check_distance)
                          let task = 12
                          set kind = above
                        end
                      else
                        if task eq 12
                          if decision eq 0
                            if narrowed
                              echo threshold reading lost code $&code: a decision $&check_distance uV above the reading's threshold came out 0
                              let lost = 1
                              let phase = 3
                            else
                              let narrowed = 1
                              let wide_margin = margin
                              let wide_tolerance = tolerance
                              let margin = floor(margin/2)
                              let tolerance = floor(margin/2)
                              echo threshold check missed at code $&code: a decision $&check_distance uV above the threshold of the readings came out 0 and the margin is now $&margin uV
                              let rereads = 0
                              let input_uv = floor(thresholds[index] + check_distance - margin)
                              let task = 0
                              set kind = read
                            end
                          else
                            * Read the memory at the margin before, because a narrowed reading
                            * lies closer to the threshold than the memory moves it.
                            let memory_level = accepted
                            if narrowed
                              let memory_level = floor(thresholds[index] - wide_margin)
                            end
                            let input_uv = floor(thresholds[index] + large)
                            let task = 4
                            set kind = one
                          end
                        else
                          if task eq 4
                            if decision eq 0
                              echo threshold reading lost code $&code: a decision well above the threshold came out 0
                              let lost = 1
                              let phase = 3
                            end
                            let input_uv = memory_level
                            let task = 5
                            set kind = after_one
                          else
                            if task eq 5
                              let input_uv = floor(thresholds[index] - large)
                              let task = 6
                              set kind = zero
                            else
                              if task eq 6
                                if decision
                                  echo threshold reading lost code $&code: a decision well below the threshold came out 1
                                  let lost = 1
                                  let phase = 3
                                end
                                let input_uv = memory_level
                                let task = 7
                                set kind = after_zero
                              else
                                let advance = 1
                              end
                            end
                          end
                        end
                      end
                    end
                  end
                end
              end
            end
          end
        end
      end
      end
      end

      * record the threshold and its bit weight
      if (advance eq 1) and (phase eq 2)
        let known[$&index] = 1
        let reseeked = 0
        let zero_known = 0
        if narrowed
          let narrowed = 0
          let margin = wide_margin
          let tolerance = wide_tolerance
          echo margin back to $&margin uV after code $&code
        end
        let magnitude = abs(code)
        let count = 0
        let power = 0
        let bit = 0
        while bit lt 7
          if floor(magnitude/2^bit) % 2
            let count = count + 1
            let power = bit
          end
          let bit = bit + 1
        end
        if count eq 1
          if code gt 0
            let weights_up[$&power] = thresholds[index] - thresholds[127]
            let known_up[$&power] = 1
          else
            let weights_down[$&power] = thresholds[index] - thresholds[127]
            let known_down[$&power] = 1
          end
        end
      end

      * stop at the first clearly falling step next to a code read before
      if (advance eq 1) and (phase eq 2) and (index ge 1)
        if known[index - 1] gt 0
          let drop = thresholds[index - 1] - thresholds[index]
          if drop gt fall_limit
            let previous_code = code - 1
            echo readings stopped at code $&code: its threshold lies $&drop uV below that of code $&previous_code
            let phase = 3
          end
        end
      end
      if (advance eq 1) and (phase eq 2) and (index le 253)
        if known[index + 1] gt 0
          let drop = thresholds[index] - thresholds[index + 1]
          if drop gt fall_limit
            let next_code = code + 1
            echo readings stopped at code $&next_code: its threshold lies $&drop uV below that of code $&code
            let phase = 3
          end
        end
      end

      * next code in the order, skipping codes already read
      if (advance eq 1) and (phase eq 2)
        let position = position + 1
        while position lt order_length
          let candidate = order[position] + 127
          if known[candidate] eq 0
            break
          end
          let position = position + 1
        end
        if position ge order_length
          let phase = 3
          echo readings finished
        else
          let code = order[position]
          let index = code + 127
          * Take the nearest code read below it on its side as the reference.
          let side = 1
          if code lt 0
            let side = -1
          end
          let reference = code - side
          if code ne 0
            while (known[reference + 127] eq 0) and (reference ne 0)
              let reference = reference - side
            end
          end

          * with no code read toward 0, the first code is the reference
          if known[reference + 127] eq 0
            let reference = first_code
          end

          * gather the weights of the code's side
          let lower_sum = 0
          let bit = 0
          while bit lt 7
            let own_known = known_up[bit]
            let own_weight = weights_up[bit]
            let other_known = known_down[bit]
            let other_weight = weights_down[bit]
            if code lt 0
              let own_known = known_down[bit]
              let own_weight = weights_down[bit]
              let other_known = known_up[bit]
              let other_weight = weights_up[bit]
            end
            if own_known
              let weights[$&bit] = own_weight
            else
              if other_known
                let weights[$&bit] = 0 - other_weight
              else
                if bit eq 0
                  let weights[0] = side*2500
                else
                  let weights[$&bit] = lower_sum + weights[0]
                end
              end
            end
            let lower_sum = lower_sum + weights[bit]
            let bit = bit + 1
          end

          * predict from the reference code and the weights of the bits that differ
          let estimate = thresholds[reference + 127]
          let bit = 0
          while bit lt 7
            let change = (floor(abs(code)/2^bit) % 2) - (floor(abs(reference)/2^bit) % 2)
            let estimate = estimate + change*weights[bit]
            let bit = bit + 1
          end

          * A code whose mirror and its reference's mirror were read on the other side takes
          * the step between those, mirrored.
          if known[127 - code] and known[127 - reference]
            let estimate = thresholds[reference + 127] - (thresholds[127 - code] - thresholds[127 - reference])
          end

          * Code 0 comes after the first code, on the line from it to the trimmed zero.
          if code eq 0
            let estimate = thresholds[first_code + 127]*trim/(trim - first_code)
          end
          let input_uv = floor(estimate - margin)
          let rereads = 0
          let task = 0
          set kind = read
        end
      end
    end

    * Once the margin has grown, hold each new input of a reading for a cycle before it is read.
    * At ss and 125 C the threshold follows the previous input by about 25 uV a millivolt, and a
    * reading 3 mV above the input before it escaped 1.1 ps early, 6 mV below the threshold.
    if (phase eq 2) and (margin gt margin_start) and (input_uv ne current_input)
      if (task eq 0) or (task eq 2) or (task eq 3) or (task eq 13) or (task eq 9) or (task eq 10)
        let waits = 1
      end
    end
  end

  if (phase lt 3) and (cycle ge cycle_limit)
    echo threshold reading lost code $&code: $&cycle cycles used
    let lost = 1
    let phase = 3
  end
end

let last = length(time) - 1
let offset_uv = bench_offset_uv[last]
echo input offset $&offset_uv uV
echo escape level $&escape_fraction of the supply
shell python3 $ROOT/benches/slicer_dac.py --simulator-cpu
.endc
.end
