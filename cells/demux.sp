* One-to-four latch demultiplexer

.subckt demux d clk clk500 clk250 q0 q1 q2 q3 vdd vss

* Invert the own clock
xclock_inv_n clock_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ four flops and the sampling delay
xclock_inv_p clock_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ four flops and the sampling delay

* Delay the sampling clock
* The slicer's decision reaches d up to 600 ps after its rising clock edge at slow, later than
* the falling edge, so the first flop samples about 230 ps after that edge.
xsample_a_n sample clock_b vss vss sg13_lv_nmos w=0.15u l=0.35u ng=1 m=1  $ long, first half of the delay
xsample_a_p sample clock_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1  $ long, first half of the delay
xsample_b_n sample_b sample vss vss sg13_lv_nmos w=0.15u l=0.35u ng=1 m=1  $ long, second half of the delay
xsample_b_p sample_b sample vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1  $ long, second half of the delay

* Sample d after the falling edge
xtap0_master_p1 tap0_mp d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the slicer
xtap0_master_p2 tap0_m sample_b tap0_mp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the delay
xtap0_master_n2 tap0_m sample tap0_mn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ light load on the delay
xtap0_master_n1 tap0_mn d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ light load on the slicer
xtap0_slave_p1 tap0_sp tap0_m vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ drives one slow inverter
xtap0_slave_p2 tap0_s sample tap0_sp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the delay
xtap0_slave_n2 tap0_s sample_b tap0_sn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ light load on the delay
xtap0_slave_n1 tap0_sn tap0_m vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ drives one slow inverter
xtap0_delay_p tap0 tap0_s vdd vdd sg13_lv_pmos w=0.3u l=0.35u ng=1 m=1  $ shorter than the others, the sampling delay holds tap1 too
xtap0_delay_n tap0 tap0_s vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 m=1  $ shorter than the others, the sampling delay holds tap1 too

* Shift on the falling edge
* Each tap is the output of a slow long-channel inverter behind its slave, so it changes
* well after the edge that the next stage samples on. This keeps the chain's hold margin
* above 150 ps. Every inverter flips the polarity, so the word taps alternate between the
* slave node and the inverter output.
xtap1_master_p1 tap1_mp tap0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ minimum
xtap1_master_p2 tap1_m clock_b tap1_mp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the clock
xtap1_master_n2 tap1_m clk tap1_mn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ light load on the clock
xtap1_master_n1 tap1_mn tap0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum
xtap1_slave_p1 tap1_sp tap1_m vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ drives one slow inverter
xtap1_slave_p2 tap1_s clk tap1_sp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the clock
xtap1_slave_n2 tap1_s clock_b tap1_sn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ light load on the clock
xtap1_slave_n1 tap1_sn tap1_m vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ drives one slow inverter
xtap1_delay_p tap1 tap1_s vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1  $ long, holds the next stage 150 ps at fast
xtap1_delay_n tap1 tap1_s vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 m=1  $ long, holds the next stage 150 ps at fast

xtap2_master_p1 tap2_mp tap1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ minimum
xtap2_master_p2 tap2_m clock_b tap2_mp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the clock
xtap2_master_n2 tap2_m clk tap2_mn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ light load on the clock
xtap2_master_n1 tap2_mn tap1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum
xtap2_slave_p1 tap2_sp tap2_m vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ drives one slow inverter
xtap2_slave_p2 tap2_s clk tap2_sp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the clock
xtap2_slave_n2 tap2_s clock_b tap2_sn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ light load on the clock
xtap2_slave_n1 tap2_sn tap2_m vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ drives one slow inverter
xtap2_delay_p tap2 tap2_s vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1  $ long, holds the next stage 150 ps at fast
xtap2_delay_n tap2 tap2_s vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 m=1  $ long, holds the next stage 150 ps at fast

xtap3_master_p1 tap3_mp tap2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ minimum
xtap3_master_p2 tap3_m clock_b tap3_mp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the clock
xtap3_master_n2 tap3_m clk tap3_mn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ light load on the clock
xtap3_master_n1 tap3_mn tap2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum
xtap3_slave_p1 tap3_sp tap3_m vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ drives one slow inverter
xtap3_slave_p2 tap3_s clk tap3_sp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the clock
xtap3_slave_n2 tap3_s clock_b tap3_sn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ light load on the clock
xtap3_slave_n1 tap3_sn tap3_m vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ drives one slow inverter
xtap3_delay_p tap3 tap3_s vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1  $ sets the polarity of q0, sized like the others
xtap3_delay_n tap3 tap3_s vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 m=1  $ sets the polarity of q0, sized like the others

* Retime clk250 on clk500
* clk250 changes on the falling edge of clk500, so the rising edge samples it a full period
* away. Phase then lands about a quarter period after an edge of the own clock, which leaves
* the load flop room whether clk or clkb drives this cell.
xhalf_inv_n half_b clk500 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ one flop
xhalf_inv_p half_b clk500 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ one flop
xphase_master_p1 phase_mp clk250 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the divider
xphase_master_p2 phase_m clk500 phase_mp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the divider
xphase_master_n2 phase_m half_b phase_mn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ light load on the divider
xphase_master_n1 phase_mn clk250 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ light load on the divider
xphase_slave_p1 phase_sp phase_m vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ drives one flop
xphase_slave_p2 phase half_b phase_sp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ drives one flop
xphase_slave_n2 phase clk500 phase_sn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ drives one flop
xphase_slave_n1 phase_sn phase_m vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ drives one flop

* Bring the load phase onto the own clock
xload_master_p1 load_mp phase vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ minimum
xload_master_p2 load_m clk load_mp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the clock
xload_master_n2 load_m clock_b load_mn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ light load on the clock
xload_master_n1 load_mn phase vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum
xload_slave_p1 load_sp load_m vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ drives one inverter
xload_slave_p2 load_s clock_b load_sp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ drives one inverter
xload_slave_n2 load_s clk load_sn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ drives one inverter
xload_slave_n1 load_sn load_m vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ drives one inverter

* Buffer the load clock
xload_inv_n load_b load_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ four flops and the next inverter
xload_inv_p load_b load_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ four flops and the next inverter
xload_buf_n load load_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ four flops
xload_buf_p load load_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ four flops

* Load the word, q0 oldest
xword0_master_p1 word0_mp tap3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ minimum
xword0_master_p2 word0_m load word0_mp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ minimum
xword0_master_n2 word0_m load_b word0_mn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum
xword0_master_n1 word0_mn tap3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum
xword0_out_p1 word0_sp word0_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1  $ 25 fF output load
xword0_out_p2 q0 load_b word0_sp vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1  $ 25 fF output load
xword0_out_n2 q0 load word0_sn vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1  $ 25 fF output load
xword0_out_n1 word0_sn word0_m vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1  $ 25 fF output load

xword1_master_p1 word1_mp tap2_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ minimum
xword1_master_p2 word1_m load word1_mp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ minimum
xword1_master_n2 word1_m load_b word1_mn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum
xword1_master_n1 word1_mn tap2_s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum
xword1_out_p1 word1_sp word1_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1  $ 25 fF output load
xword1_out_p2 q1 load_b word1_sp vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1  $ 25 fF output load
xword1_out_n2 q1 load word1_sn vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1  $ 25 fF output load
xword1_out_n1 word1_sn word1_m vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1  $ 25 fF output load

* tap1 settles about 500 ps after the shift edge at slow, at the load edge, so word2 takes the
* slave node ahead of tap1's delay, and an inverter restores its polarity
xword2_master_p1 word2_mp tap1_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ minimum
xword2_master_p2 word2_m load word2_mp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ minimum
xword2_master_n2 word2_m load_b word2_mn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum
xword2_master_n1 word2_mn tap1_s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum
xword2_inv_p word2_i word2_m vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ minimum, light on the master node
xword2_inv_n word2_i word2_m vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum, light on the master node
xword2_out_p1 word2_sp word2_i vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1  $ 25 fF output load
xword2_out_p2 q2 load_b word2_sp vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1  $ 25 fF output load
xword2_out_n2 q2 load word2_sn vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1  $ 25 fF output load
xword2_out_n1 word2_sn word2_i vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1  $ 25 fF output load

xword3_master_p1 word3_mp tap0_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ minimum
xword3_master_p2 word3_m load word3_mp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ minimum
xword3_master_n2 word3_m load_b word3_mn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum
xword3_master_n1 word3_mn tap0_s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum
xword3_out_p1 word3_sp word3_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1  $ 25 fF output load
xword3_out_p2 q3 load_b word3_sp vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1  $ 25 fF output load
xword3_out_n2 q3 load word3_sn vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1  $ 25 fF output load
xword3_out_n1 word3_sn word3_m vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1  $ 25 fF output load

* wire loads
cwq0 q0 vss 10f $ wire load estimate, route to the logic
cwq1 q1 vss 10f $ wire load estimate, route to the logic
cwq2 q2 vss 10f $ wire load estimate, route to the logic
cwq3 q3 vss 10f $ wire load estimate, route to the logic

.ends demux
