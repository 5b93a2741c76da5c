* dalyx_detffp_1 output keeper at 250 MHz

* Supply the cell, its drivers and its load
VDD vdd 0 {vdd}

* Drive the clock through a buffer
* The buffered clock starts low and rises first at 2 ns, then changes every 2 ns.
VCLOCK clock_source 0 PULSE(0 {vdd} 1.975n 50p 50p 1.95n 4n)
XCLOCK clk clock_source vdd 0 sg13g2_buf_1

* Drive the data through a buffer
* D changes 1 ns before each clock edge. Edges 0 to 7 are the warm-up (0 0 1 1 0 0 1 1),
* then edges 8 and 10 (rising) capture 0 and edges 9 and 11 (falling) capture 1.
VDATA data_source 0 PWL(0 0 5n 0 5.05n {vdd} 9n {vdd} 9.05n 0 13n 0 13.05n {vdd} 17n {vdd} 17.05n 0
+ 19n 0 19.05n {vdd} 21n {vdd} 21.05n 0 23n 0 23.05n {vdd})
XDATA d data_source vdd 0 sg13g2_buf_1

* Place the flip-flop
XDUT q clk d vdd 0 dalyx_detffp_1

* Load Q with five inverters of 25 fF each
XLOAD0 load0 q vdd 0 sg13g2_inv_1
CLOAD0 load0 0 25f
XLOAD1 load1 q vdd 0 sg13g2_inv_1
CLOAD1 load1 0 25f
XLOAD2 load2 q vdd 0 sg13g2_inv_1
CLOAD2 load2 0 25f
XLOAD3 load3 q vdd 0 sg13g2_inv_1
CLOAD3 load3 0 25f
XLOAD4 load4 q vdd 0 sg13g2_inv_1
CLOAD4 load4 0 25f

.control
set num_threads=1
tran 5p 26.5n 0 5p

* Find the supply and the clock's mid-rail
meas tran supply find v(vdd) at=1n
let half = supply / 2

* Read X 1.9 ns after the rising edges that pass a high through MN3
meas tran rise_8 when v(clk)=$&half rise=5
meas tran rise_10 when v(clk)=$&half rise=6
let end_8 = rise_8 + 1.9e-9
let end_10 = rise_10 + 1.9e-9
meas tran x_end_8 find v(xdut.x) at=$&end_8
meas tran x_end_10 find v(xdut.x) at=$&end_10

* Read X 1.9 ns after the falling edges that pass a low through MP3
meas tran fall_9 when v(clk)=$&half fall=5
meas tran fall_11 when v(clk)=$&half fall=6
let end_9 = fall_9 + 1.9e-9
let end_11 = fall_11 + 1.9e-9
meas tran x_end_9 find v(xdut.x) at=$&end_9
meas tran x_end_11 find v(xdut.x) at=$&end_11

* Print the worse of each pair over VDD
let x_high = x_end_8
if x_end_10 < x_high
  let x_high = x_end_10
end
let x_low = x_end_9
if x_end_11 > x_low
  let x_low = x_end_11
end
let detffp_1_x_high_frac = x_high / supply
let detffp_1_x_low_frac = x_low / supply
echo "detffp_1_x_high_frac = $&detffp_1_x_high_frac"
echo "detffp_1_x_low_frac = $&detffp_1_x_low_frac"
.endc

.end
