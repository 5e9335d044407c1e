slicer offset: raw and trimmed input offset and carry steps of one mismatch sample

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

* cycle budget of a sample
* A sample needs about 80 cycles at about 5 CPU s each on this slicer, some 400 s against the
* 10 s planned, and 90 samples run in CI. Each sample is held to a few cycles, so CI stays within
* its limit and every sample reports the code it lost.
vcycles cycle_budget 0 dc 2

* slicer and the demultiplexer input it drives
xdut inp inn ck sgn m0 m1 m2 m3 m4 m5 m6 dref0 q vdd vss slicer
cq q 0 15f

* Force a time step of at most 2 ps for 300 ps after each clock edge with the corners of this
* source. Against reltol 1e-6 and 1 ps, a reading moved by up to 3.5 mV of dp - dn at default
* tolerances and by 0.3 mV at reltol 1e-5 without the grid.
vgrid grid 0 pwl(
+ 0p 0 2p 1 4p 0 6p 1 8p 0 10p 1 12p 0 14p 1 16p 0 18p 1 20p 0 22p 1
+ 24p 0 26p 1 28p 0 30p 1 32p 0 34p 1 36p 0 38p 1 40p 0 42p 1 44p 0 46p 1
+ 48p 0 50p 1 52p 0 54p 1 56p 0 58p 1 60p 0 62p 1 64p 0 66p 1 68p 0 70p 1
+ 72p 0 74p 1 76p 0 78p 1 80p 0 82p 1 84p 0 86p 1 88p 0 90p 1 92p 0 94p 1
+ 96p 0 98p 1 100p 0 102p 1 104p 0 106p 1 108p 0 110p 1 112p 0 114p 1 116p 0 118p 1
+ 120p 0 122p 1 124p 0 126p 1 128p 0 130p 1 132p 0 134p 1 136p 0 138p 1 140p 0 142p 1
+ 144p 0 146p 1 148p 0 150p 1 152p 0 154p 1 156p 0 158p 1 160p 0 162p 1 164p 0 166p 1
+ 168p 0 170p 1 172p 0 174p 1 176p 0 178p 1 180p 0 182p 1 184p 0 186p 1 188p 0 190p 1
+ 192p 0 194p 1 196p 0 198p 1 200p 0 202p 1 204p 0 206p 1 208p 0 210p 1 212p 0 214p 1
+ 216p 0 218p 1 220p 0 222p 1 224p 0 226p 1 228p 0 230p 1 232p 0 234p 1 236p 0 238p 1
+ 240p 0 242p 1 244p 0 246p 1 248p 0 250p 1 252p 0 254p 1 256p 0 258p 1 260p 0 262p 1
+ 264p 0 266p 1 268p 0 270p 1 450p 0 452p 1 454p 0 456p 1 458p 0 460p 1 462p 0 464p 1
+ 466p 0 468p 1 470p 0 472p 1 474p 0 476p 1 478p 0 480p 1 482p 0 484p 1 486p 0 488p 1
+ 490p 0 492p 1 494p 0 496p 1 498p 0 500p 1 502p 0 504p 1 506p 0 508p 1 510p 0 512p 1
+ 514p 0 516p 1 518p 0 520p 1 522p 0 524p 1 526p 0 528p 1 530p 0 532p 1 534p 0 536p 1
+ 538p 0 540p 1 542p 0 544p 1 546p 0 548p 1 550p 0 552p 1 554p 0 556p 1 558p 0 560p 1
+ 562p 0 564p 1 566p 0 568p 1 570p 0 572p 1 574p 0 576p 1 578p 0 580p 1 582p 0 584p 1
+ 586p 0 588p 1 590p 0 592p 1 594p 0 596p 1 598p 0 600p 1 602p 0 604p 1 606p 0 608p 1
+ 610p 0 612p 1 614p 0 616p 1 618p 0 620p 1 622p 0 624p 1 626p 0 628p 1 630p 0 632p 1
+ 634p 0 636p 1 638p 0 640p 1 642p 0 644p 1 646p 0 648p 1 650p 0 652p 1 654p 0 656p 1
+ 658p 0 660p 1 662p 0 664p 1 666p 0 668p 1 670p 0 672p 1 674p 0 676p 1 678p 0 680p 1
+ 682p 0 684p 1 686p 0 688p 1 690p 0 692p 1 694p 0 696p 1 698p 0 700p 1 702p 0 704p 1
+ 706p 0 708p 1 710p 0 712p 1 714p 0 716p 1 718p 0 720p 1 722p 0 724p 1 726p 0 728p 1
+ 730p 0 732p 1 734p 0 736p 1 738p 0 740p 1 742p 0 744p 1 746p 0 748p 1 750p 0 752p 1
+ 754p 0 756p 1 758p 0 760p 1 762p 0 764p 1 766p 0 768p 1 770p 0 950p 1 952p 0 954p 1
+ 956p 0 958p 1 960p 0 962p 1 964p 0 966p 1 968p 0 970p 1 972p 0 974p 1 976p 0 978p 1
+ 980p 0 982p 1 984p 0 986p 1 988p 0 990p 1 992p 0 994p 1 996p 0 998p 1 1000p 0) r=0
rgrid grid 0 1k

.option method=gear rshunt=1e10 reltol=1e-5

.control
set num_threads=1
save time vdd q xdut.dp xdut.dn cycle_budget

* Reading settings in microvolts. A reading holds the input a margin below the predicted
* threshold, so every decision is 0, and the code is read again where the input lands further
* than the tolerance from that place.
let margin = 2000
let spread = 2000
let tolerance = 500
let force = 100000
let search_low = -100000
let search_high = 100000
let search_width = 8000
* cycles a sample may use, read from the cycle_budget source
let cycle_limit = 1
let reread_limit = 4
let settle_cycles = 2

* common mode of dp and dn at the reading, in volts
let event_level = 0.7

* codes read after the trim, ascending, and where a second reading measures the gain
compose carry_codes values (-64) (-63) (-32) (-31) (-16) (-15) 15 16 31 32 63 64
compose carry_gain values 1 0 0 0 0 0 0 0 0 0 1 0

* state
let cycle = 0
let applied = 0
let waits = 0
let phase = 0
let task = 20
let step = 0
let search = 0
let trim = 0
let code = 0
let input_uv = 0
let low = search_low
let high = search_high
let item = 0
let rereads = 0
let gain = 0
let pending = 0
let accepted = 0
let accepted_differential = 0
let seek_level = 0
let seek_differential = 0
let estimate = 0
let advance = 0
let cycle_phase = 0
let gain_here = 0
let raw = 0
let trimmed = 0
let slope = 2500
let lost = 0
let carry_thresholds = vector(12)
set kind = search
set reading = raw

echo measuring the raw offset at code 0
while phase lt 4
  * Hold a new code for its settling cycles at the same input before the cycle that counts. After
  * a change the slicer's first cycle is far off, its second within about 0.2 mV of dp - dn and
  * its third within 2 uV.
  if code ne applied
    let waits = settle_cycles
    let applied = code
  end

  * drive the code pins and the input level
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
  alter vlevel dc = $&input_uv

  * run to 0.7 ns after the next rising clock edge, where the latch holds q
  let cycle = cycle + 1
  let halt = (cycle + 0.7)*1n
  delete all
  stop when time > $&halt
  if cycle eq 1
    tran 20p 132n
  else
    resume
  end
  let last = length(time) - 1
  let cycle_limit = cycle_budget[last]
  if time[last] lt halt
    echo threshold reading stopped: the simulation ended before cycle $&cycle
    let lost = 1
    let phase = 4
  end
  let decision = q[last] gt vdd[last]/2
  let cycle_phase = phase

  * Read dp - dn where their common mode falls through the event level. The crossing must be
  * the only one in the window, so that a slow or absent integration is never read.
  let window_start = (cycle - 0.1)*1n
  let window_end = (cycle + 0.45)*1n
  let first = floor(mean(time lt window_start)*length(time) + 0.5)
  let final = floor(mean(time le window_end)*length(time) + 0.5) - 1
  let drain_p = v(xdut.dp)
  let drain_n = v(xdut.dn)
  let common = (drain_p[first,final] + drain_n[first,final])/2
  let difference = drain_p[first,final] - drain_n[first,final]
  let points = length(common)
  let above = floor(mean(common gt event_level)*points + 0.5)
  let event = 0
  let differential = 0
  if (above gt 0) and (above lt points)
    let before = above - 1
    if vecmin(common[0,before]) gt event_level
      if vecmax(common[above,points - 1]) le event_level
        let event = 1
        let fraction = (common[before] - event_level)/(common[before] - common[above])
        let differential = 1e6*(difference[before] + fraction*(difference[above] - difference[before]))
      end
    end
  end
  set shown = $kind
  if waits gt 0
    set shown = settle
  end
  if event
    echo cycle $&cycle $shown code $&code level $&input_uv decision $&decision differential $&differential
  else
    echo cycle $&cycle $shown code $&code level $&input_uv decision $&decision differential none
  end

  if waits gt 0
    let waits = waits - 1
  else
    if (cycle_phase ne 1) and (event eq 0)
      echo threshold reading lost code $&code: no common-mode event in cycle $&cycle
      let lost = 1
      let phase = 4
    end

    if (cycle_phase eq 1) and (phase eq 1)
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
        let code = trim
        let input_uv = floor(raw + trim*slope - margin)
        let rereads = 0
        let task = 0
        let phase = 2
        set reading = trimmed
        set kind = trimmed
        * A last decision of 1 is followed by a forced 0, so every reading follows a 0.
        if decision
          let pending = input_uv
          let input_uv = input_uv - force
          let task = 1
          set kind = force
        end
      end
    end

    if (cycle_phase ne 1) and (phase ne 1) and (phase lt 4)
      let advance = 0
      if task ge 20
        * Bracket the raw threshold by decisions, a forced 0 following every 1.
        if task eq 21
          if decision
            echo threshold reading lost code $&code: the input at $&input_uv uV decided 1, below the search range
            let lost = 1
            let phase = 4
          end
          let task = 20
          set kind = search
        else
          if decision
            let high = input_uv
            let task = 21
            set kind = force
          else
            let low = input_uv
          end
        end
        if task eq 21
          let input_uv = search_low - force
        else
          let input_uv = floor((low + high)/2)
          if high - low le search_width
            let input_uv = low - margin
            let task = 8
            set kind = seek
          end
        end
      else
        if task eq 8
          * two readings below the bracket give a first gain
          let seek_level = input_uv
          let seek_differential = differential
          let input_uv = input_uv - 2*spread
          let task = 9
        else
          if task eq 9
            let gain = (seek_differential - differential)/(seek_level - input_uv)
            * A positive input lowers dp - dn, so the gain must be negative.
            if gain gt -0.01
              echo threshold reading lost code $&code: gain $&gain is not negative enough to read
              let lost = 1
              let phase = 4
            end
            let input_uv = floor(seek_level - seek_differential/gain - margin)
            let task = 0
            set kind = $reading
          else
            if task eq 0
              * read again where the input is not just below the threshold
              let estimate = input_uv - differential/gain
              if abs(estimate) gt 500000
                echo threshold reading lost code $&code: the reading puts the threshold at $&estimate uV, outside the input range
                let lost = 1
                let phase = 4
              end
              if decision
                let rereads = rereads + 1
                let pending = floor(min(estimate, input_uv) - margin)
                let input_uv = input_uv - force
                let task = 1
                set kind = force
              else
                if abs(input_uv - estimate + margin) gt tolerance
                  let rereads = rereads + 1
                  let input_uv = floor(estimate - margin)
                else
                  let accepted = input_uv
                  let accepted_differential = differential
                  let advance = 1
                  let gain_here = (phase eq 0)
                  if phase eq 3
                    let gain_here = carry_gain[item]
                  end
                  if gain_here
                    let advance = 0
                    let input_uv = accepted - 2*spread
                    let task = 2
                    set kind = gain
                  end
                end
              end
              if rereads gt reread_limit
                echo threshold reading lost code $&code: $&rereads readings did not settle below the threshold
                let lost = 1
                let phase = 4
              end
            else
              if task eq 1
                if decision
                  echo threshold reading lost code $&code: a decision forced to 0 came out 1
                  let lost = 1
                  let phase = 4
                end
                let input_uv = pending
                let task = 0
                set kind = $reading
              else
                if task eq 2
                  * gain from a reading 2 spreads below, and the threshold again with it
                  let gain = (accepted_differential - differential)/(2*spread)
                  if phase eq 0
                    let input_uv = accepted - spread
                    let task = 3
                  else
                    let advance = 1
                  end
                else
                  let advance = 1
                end
              end
            end
          end
        end

      end
      if advance
        let estimate = accepted - accepted_differential/gain
        if phase eq 0
          let raw = estimate
          echo raw threshold $&raw uV
          let phase = 1
          let code = 0
          let input_uv = 0
          set kind = trim
        else
          if phase eq 2
            let trimmed = estimate
            echo trimmed threshold $&trimmed uV
            if trim ne 0
              let slope = max(1000, min(6000, (trimmed - raw)/trim))
            end
            let item = 0
            let phase = 3
            set reading = read
          else
            let carry_thresholds[$&item] = estimate
            let item = item + 1
          end
          if item ge 12
            let phase = 4
            echo readings finished
          else
            let code = carry_codes[item]
            let input_uv = floor(raw + code*slope - margin)
            if (item % 2) eq 1
              let input_uv = floor(carry_thresholds[item - 1] + slope - margin)
            end
            let rereads = 0
            let task = 0
            set kind = read
          end
        end
      end
    end
  end

  if (phase lt 4) and (cycle ge cycle_limit)
    echo threshold reading lost code $&code: $&cycle cycles used
    let lost = 1
    let phase = 4
  end
end

shell python3 $ROOT/benches/slicer_dac.py --simulator-cpu
.endc
.end
