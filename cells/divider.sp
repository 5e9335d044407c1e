* Divide-by-2 and divide-by-4 clock divider

.subckt divider clk clkb clk500 clk250 vdd vss

* Toggle clk500
xhalf_pass_n half_late clkb half_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xhalf_pass_p half_late clk half_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xhalf_master_n half_mb half_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives only the slave gate
xhalf_master_p half_mb half_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives only the slave gate
xhalf_hold_p1 half_hp half_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xhalf_hold_p2 half_m clkb half_hp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xhalf_hold_n2 half_m clk half_hn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xhalf_hold_n1 half_hn half_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xhalf_slave_n half_mb clk half_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xhalf_slave_p half_mb clkb half_s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xhalf_out_n half half_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ feeds the toggle, the mux and the buffer
xhalf_out_p half half_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ feeds the toggle, the mux and the buffer
xhalf_keep_p1 half_kp half vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xhalf_keep_p2 half_s clk half_kp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xhalf_keep_n2 half_s clkb half_kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xhalf_keep_n1 half_kn half vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xhalf_inv_n half_next half vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ feeds the toggle, the mux and the buffer
xhalf_inv_p half_next half vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ feeds the toggle, the mux and the buffer

* Select quarter or its complement
xquarter_inv_n quarter_b quarter vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ drives the mux and the buffer
xquarter_inv_p quarter_b quarter vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ drives the mux and the buffer
xflip_n quarter_b half quarter_next vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ passes when half is high
xflip_p quarter_b half_next quarter_next vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ passes when half is high
xkeep_n quarter half_next quarter_next vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ passes when half is low
xkeep_p quarter half quarter_next vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ passes when half is low

* Slow both loops
* Each toggle loop is closed through two long inverters to keep its hold margin above 150 ps.
xslow_half_a_n half_late_b half_next vss vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=1  $ long, holds the toggle 150 ps at fast
xslow_half_a_p half_late_b half_next vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1  $ long, holds the toggle 150 ps at fast
xslow_half_b_n half_late half_late_b vss vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=1  $ long, holds the toggle 150 ps at fast
xslow_half_b_p half_late half_late_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1  $ long, holds the toggle 150 ps at fast
xslow_quarter_a_n quarter_late_b quarter_next vss vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=1  $ long, holds the toggle 150 ps at fast
xslow_quarter_a_p quarter_late_b quarter_next vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1  $ long, holds the toggle 150 ps at fast
xslow_quarter_b_n quarter_late quarter_late_b vss vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=1  $ long, holds the toggle 150 ps at fast
xslow_quarter_b_p quarter_late quarter_late_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1  $ long, holds the toggle 150 ps at fast

* Toggle clk250 while clk500 is high
xquarter_pass_n quarter_late clkb quarter_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xquarter_pass_p quarter_late clk quarter_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ light load on the driving stage
xquarter_master_n quarter_mb quarter_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ drives only the slave gate
xquarter_master_p quarter_mb quarter_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ drives only the slave gate
xquarter_hold_p1 quarter_hp quarter_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xquarter_hold_p2 quarter_m clkb quarter_hp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xquarter_hold_n2 quarter_m clk quarter_hn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xquarter_hold_n1 quarter_hn quarter_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xquarter_slave_n quarter_mb clk quarter_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xquarter_slave_p quarter_mb clkb quarter_s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ same as the input gate
xquarter_out_n quarter quarter_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ feeds the mux and its inverter
xquarter_out_p quarter quarter_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ feeds the mux and its inverter
xquarter_keep_p1 quarter_kp quarter vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xquarter_keep_p2 quarter_s clk quarter_kp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xquarter_keep_n2 quarter_s clkb quarter_kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper
xquarter_keep_n1 quarter_kn quarter vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ minimum keeper

* Drive the four demultiplexers
xout500_n clk500 half_next vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  $ four demux pins and 40 fF of wire
xout500_p clk500 half_next vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ four demux pins and 40 fF of wire
xout250_n clk250 quarter_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  $ four demux pins and 40 fF of wire
xout250_p clk250 quarter_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ four demux pins and 40 fF of wire

* wire loads
cw5 clk500 vss 10f $ wire load estimate, route to four demultiplexers
cw2 clk250 vss 10f $ wire load estimate, route to four demultiplexers

.ends divider
