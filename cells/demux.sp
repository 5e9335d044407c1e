* One-to-four latch demultiplexer

.subckt demux d clk clk500 clk250 q0 q1 q2 q3 vdd vss

* Buffer the own clock
xclock_inv_n clock_b clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  $ eight flops and the next inverter
xclock_inv_p clock_b clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ eight flops and the next inverter
xclock_buf_n clock clock_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  $ eight flops
xclock_buf_p clock clock_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ eight flops

* Sample d on the falling edge
xtap0_pass_n d clock tap0_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xtap0_pass_p d clock_b tap0_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xtap0_master_n tap0_mb tap0_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives only the slave gate
xtap0_master_p tap0_mb tap0_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives only the slave gate
xtap0_hold_p1 tap0_hp tap0_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap0_hold_p2 tap0_m clock tap0_hp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap0_hold_n2 tap0_m clock_b tap0_hn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap0_hold_n1 tap0_hn tap0_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap0_slave_n tap0_mb clock_b tap0_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xtap0_slave_p tap0_mb clock tap0_s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xtap0_out_n tap0 tap0_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives the next stage
xtap0_out_p tap0 tap0_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives the next stage
xtap0_keep_p1 tap0_kp tap0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap0_keep_p2 tap0_s clock_b tap0_kp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap0_keep_n2 tap0_s clock tap0_kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap0_keep_n1 tap0_kn tap0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper

* Shift on alternate edges
* Each stage captures half a period after the previous one has launched, so hold
* margins stay near 500 ps instead of one clock-to-output delay.
xtap1_pass_n tap0 clock_b tap1_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xtap1_pass_p tap0 clock tap1_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xtap1_master_n tap1_mb tap1_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives only the slave gate
xtap1_master_p tap1_mb tap1_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives only the slave gate
xtap1_hold_p1 tap1_hp tap1_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap1_hold_p2 tap1_m clock_b tap1_hp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap1_hold_n2 tap1_m clock tap1_hn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap1_hold_n1 tap1_hn tap1_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap1_slave_n tap1_mb clock tap1_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xtap1_slave_p tap1_mb clock_b tap1_s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xtap1_out_n tap1 tap1_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives the next stage
xtap1_out_p tap1 tap1_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives the next stage
xtap1_keep_p1 tap1_kp tap1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap1_keep_p2 tap1_s clock tap1_kp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap1_keep_n2 tap1_s clock_b tap1_kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap1_keep_n1 tap1_kn tap1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper

* Shift on the falling edge
xtap2_pass_n tap1 clock tap2_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xtap2_pass_p tap1 clock_b tap2_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xtap2_master_n tap2_mb tap2_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives only the slave gate
xtap2_master_p tap2_mb tap2_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives only the slave gate
xtap2_hold_p1 tap2_hp tap2_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap2_hold_p2 tap2_m clock tap2_hp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap2_hold_n2 tap2_m clock_b tap2_hn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap2_hold_n1 tap2_hn tap2_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap2_slave_n tap2_mb clock_b tap2_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xtap2_slave_p tap2_mb clock tap2_s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xtap2_out_n tap2 tap2_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives the next stage
xtap2_out_p tap2 tap2_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives the next stage
xtap2_keep_p1 tap2_kp tap2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap2_keep_p2 tap2_s clock_b tap2_kp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap2_keep_n2 tap2_s clock tap2_kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap2_keep_n1 tap2_kn tap2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper

* Shift on the rising edge
xtap3_pass_n tap2 clock_b tap3_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xtap3_pass_p tap2 clock tap3_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xtap3_master_n tap3_mb tap3_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives only the slave gate
xtap3_master_p tap3_mb tap3_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives only the slave gate
xtap3_hold_p1 tap3_hp tap3_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap3_hold_p2 tap3_m clock_b tap3_hp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap3_hold_n2 tap3_m clock tap3_hn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap3_hold_n1 tap3_hn tap3_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap3_slave_n tap3_mb clock tap3_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xtap3_slave_p tap3_mb clock_b tap3_s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xtap3_out_n tap3 tap3_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives the next stage
xtap3_out_p tap3 tap3_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives the next stage
xtap3_keep_p1 tap3_kp tap3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap3_keep_p2 tap3_s clock tap3_kp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap3_keep_n2 tap3_s clock_b tap3_kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap3_keep_n1 tap3_kn tap3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper

* Shift on the falling edge
xtap4_pass_n tap3 clock tap4_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xtap4_pass_p tap3 clock_b tap4_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xtap4_master_n tap4_mb tap4_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives only the slave gate
xtap4_master_p tap4_mb tap4_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives only the slave gate
xtap4_hold_p1 tap4_hp tap4_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap4_hold_p2 tap4_m clock tap4_hp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap4_hold_n2 tap4_m clock_b tap4_hn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap4_hold_n1 tap4_hn tap4_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap4_slave_n tap4_mb clock_b tap4_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xtap4_slave_p tap4_mb clock tap4_s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xtap4_out_n tap4 tap4_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives the next stage
xtap4_out_p tap4 tap4_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives the next stage
xtap4_keep_p1 tap4_kp tap4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap4_keep_p2 tap4_s clock_b tap4_kp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap4_keep_n2 tap4_s clock tap4_kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap4_keep_n1 tap4_kn tap4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper

* Shift on the rising edge
xtap5_pass_n tap4 clock_b tap5_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xtap5_pass_p tap4 clock tap5_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xtap5_master_n tap5_mb tap5_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives only the slave gate
xtap5_master_p tap5_mb tap5_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives only the slave gate
xtap5_hold_p1 tap5_hp tap5_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap5_hold_p2 tap5_m clock_b tap5_hp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap5_hold_n2 tap5_m clock tap5_hn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap5_hold_n1 tap5_hn tap5_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap5_slave_n tap5_mb clock tap5_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xtap5_slave_p tap5_mb clock_b tap5_s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xtap5_out_n tap5 tap5_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives the next stage
xtap5_out_p tap5 tap5_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives the next stage
xtap5_keep_p1 tap5_kp tap5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap5_keep_p2 tap5_s clock tap5_kp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap5_keep_n2 tap5_s clock_b tap5_kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap5_keep_n1 tap5_kn tap5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper

* Shift on the falling edge
xtap6_pass_n tap5 clock tap6_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xtap6_pass_p tap5 clock_b tap6_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xtap6_master_n tap6_mb tap6_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives only the slave gate
xtap6_master_p tap6_mb tap6_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives only the slave gate
xtap6_hold_p1 tap6_hp tap6_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap6_hold_p2 tap6_m clock tap6_hp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap6_hold_n2 tap6_m clock_b tap6_hn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap6_hold_n1 tap6_hn tap6_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap6_slave_n tap6_mb clock_b tap6_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xtap6_slave_p tap6_mb clock tap6_s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xtap6_out_n tap6 tap6_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives the next stage
xtap6_out_p tap6 tap6_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives the next stage
xtap6_keep_p1 tap6_kp tap6 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap6_keep_p2 tap6_s clock_b tap6_kp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap6_keep_n2 tap6_s clock tap6_kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xtap6_keep_n1 tap6_kn tap6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper

* Retime clk250 on clk500
* clk250 changes on the falling edge of clk500, so the rising edge samples it a full period
* away. The divider and this flop then place phase about a quarter period after an edge of
* the own clock, which leaves the load flop room whether clk or clkb drives this cell.
xhalf_inv_n half_b clk500 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ one flop
xhalf_inv_p half_b clk500 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ one flop
xphase_pass_n clk250 half_b phase_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xphase_pass_p clk250 clk500 phase_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xphase_master_n phase_mb phase_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives only the slave gate
xphase_master_p phase_mb phase_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives only the slave gate
xphase_hold_p1 phase_hp phase_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xphase_hold_p2 phase_m half_b phase_hp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xphase_hold_n2 phase_m clk500 phase_hn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xphase_hold_n1 phase_hn phase_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xphase_slave_n phase_mb clk500 phase_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xphase_slave_p phase_mb half_b phase_s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xphase_out_n phase phase_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives the next stage
xphase_out_p phase phase_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives the next stage
xphase_keep_p1 phase_kp phase vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xphase_keep_p2 phase_s clk500 phase_kp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xphase_keep_n2 phase_s half_b phase_kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xphase_keep_n1 phase_kn phase vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper

* Bring the load phase onto the own clock
xload_pass_n phase clock_b load_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xload_pass_p phase clock load_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xload_master_n load_mb load_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives only the slave gate
xload_master_p load_mb load_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives only the slave gate
xload_hold_p1 load_hp load_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xload_hold_p2 load_m clock_b load_hp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xload_hold_n2 load_m clock load_hn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xload_hold_n1 load_hn load_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xload_slave_n load_mb clock load_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xload_slave_p load_mb clock_b load_s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xload_out_n load load_s vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ drives the load clock pair
xload_out_p load load_s vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ drives the load clock pair
xload_keep_p1 load_kp load vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xload_keep_p2 load_s clock load_kp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xload_keep_n2 load_s clock_b load_kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xload_keep_n1 load_kn load vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xload_inv_n load_b load vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ four flops
xload_inv_p load_b load vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ four flops
xload_buf_n load_clock load_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ four flops
xload_buf_p load_clock load_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ four flops

* Load the word, q0 oldest
xword0_pass_n tap6 load_b word0_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xword0_pass_p tap6 load_clock word0_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xword0_master_n word0_mb word0_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives only the slave gate
xword0_master_p word0_mb word0_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives only the slave gate
xword0_hold_p1 word0_hp word0_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword0_hold_p2 word0_m load_b word0_hp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword0_hold_n2 word0_m load_clock word0_hn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword0_hold_n1 word0_hn word0_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword0_slave_n word0_mb load_clock word0_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xword0_slave_p word0_mb load_b word0_s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xword0_out_n q0 word0_s vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ 25 fF output load
xword0_out_p q0 word0_s vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ 25 fF output load
xword0_keep_p1 word0_kp q0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword0_keep_p2 word0_s load_clock word0_kp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword0_keep_n2 word0_s load_b word0_kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword0_keep_n1 word0_kn q0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper

xword1_pass_n tap4 load_b word1_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xword1_pass_p tap4 load_clock word1_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xword1_master_n word1_mb word1_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives only the slave gate
xword1_master_p word1_mb word1_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives only the slave gate
xword1_hold_p1 word1_hp word1_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword1_hold_p2 word1_m load_b word1_hp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword1_hold_n2 word1_m load_clock word1_hn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword1_hold_n1 word1_hn word1_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword1_slave_n word1_mb load_clock word1_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xword1_slave_p word1_mb load_b word1_s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xword1_out_n q1 word1_s vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ 25 fF output load
xword1_out_p q1 word1_s vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ 25 fF output load
xword1_keep_p1 word1_kp q1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword1_keep_p2 word1_s load_clock word1_kp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword1_keep_n2 word1_s load_b word1_kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword1_keep_n1 word1_kn q1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper

xword2_pass_n tap2 load_b word2_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xword2_pass_p tap2 load_clock word2_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xword2_master_n word2_mb word2_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives only the slave gate
xword2_master_p word2_mb word2_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives only the slave gate
xword2_hold_p1 word2_hp word2_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword2_hold_p2 word2_m load_b word2_hp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword2_hold_n2 word2_m load_clock word2_hn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword2_hold_n1 word2_hn word2_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword2_slave_n word2_mb load_clock word2_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xword2_slave_p word2_mb load_b word2_s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xword2_out_n q2 word2_s vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ 25 fF output load
xword2_out_p q2 word2_s vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ 25 fF output load
xword2_keep_p1 word2_kp q2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword2_keep_p2 word2_s load_clock word2_kp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword2_keep_n2 word2_s load_b word2_kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword2_keep_n1 word2_kn q2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper

xword3_pass_n tap0 load_b word3_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xword3_pass_p tap0 load_clock word3_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xword3_master_n word3_mb word3_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives only the slave gate
xword3_master_p word3_mb word3_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives only the slave gate
xword3_hold_p1 word3_hp word3_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword3_hold_p2 word3_m load_b word3_hp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword3_hold_n2 word3_m load_clock word3_hn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword3_hold_n1 word3_hn word3_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword3_slave_n word3_mb load_clock word3_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xword3_slave_p word3_mb load_b word3_s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xword3_out_n q3 word3_s vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ 25 fF output load
xword3_out_p q3 word3_s vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ 25 fF output load
xword3_keep_p1 word3_kp q3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword3_keep_p2 word3_s load_clock word3_kp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword3_keep_n2 word3_s load_b word3_kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xword3_keep_n1 word3_kn q3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper

.ends demux
