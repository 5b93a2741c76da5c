// dalyx_clkinv_1
// Written by python3 -m char.verilog from build/lib/dalyx_typ_1p20V_25C.lib: delays are each table's centre entry,
// set-up, hold and pulse widths each table's largest.
`timescale 1ns/1ps
`celldefine
module dalyx_clkinv_1 (Y, A);
	output Y;
	input A;

	not (Y, A);

	specify
		(A => Y) = (0.2580, 0.2598);
	endspecify
endmodule
`endcelldefine
