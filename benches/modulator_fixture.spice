* Modulator bench fixture

* supply, references and bias ramp up together
vsup vdd 0 pwl(0 0 {ramp*period} {vdd})
vcm_src vcm_s 0 pwl(0 0 {ramp*period} {vdd/2})
vrp_src vrefp_s 0 pwl(0 0 {ramp*period} {vdd/2+0.4})
vrn_src vrefn_s 0 pwl(0 0 {ramp*period} {vdd/2-0.4})
rcm vcm_s vcm 50
rrp vrefp_s vrefp 50
rrn vrefn_s vrefn 50
ibias vdd ibias pwl(0 0 {ramp*period} 10u)

* clock after the ramp, first rising edge a quarter period in
vclk clk_s 0 pulse(0 {vdd} {(ramp+0.25)*period} 1n 1n {period/2-1n} {period})
rclk clk_s clk 50

* signal through 100 ohm per side
rinp inp_s inp 100
rinn inn_s inn 100

* mode pins through 1 kohm
rcls cls_s cls_off 1k
rdct dct_s dc_test 1k
vcls cls_s 0 0

* pin loads
cdout dout 0 50f

xmod inp inn vrefp vrefn vcm ibias clk cls_off dc_test dout vdd 0 modulator
