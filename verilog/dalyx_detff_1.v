// dalyx_detff_1
// Written by python3 -m char.verilog from build/lib/dalyx_typ_1p20V_25C.lib: delays are each table's centre entry,
// set-up, hold and pulse widths each table's largest.
`timescale 1ns/1ps
`celldefine
module dalyx_detff_1 (Q, CLK, D);
	output Q;
	input CLK, D;
	reg notifier;
	reg state;

	// Take D on both clock edges
	always @(posedge CLK or negedge CLK)
		state <= D;

	// Lose the state on a timing violation
	always @(notifier)
		state <= 1'bx;

	buf (Q, state);

	specify
		(posedge CLK => (Q : D)) = (0.3063, 0.3589);
		(negedge CLK => (Q : D)) = (0.3668, 0.3506);
		$setuphold (posedge CLK, posedge D, 1.0949, -0.2334, notifier);
		$setuphold (posedge CLK, negedge D, 1.0451, -0.2041, notifier);
		$setuphold (negedge CLK, posedge D, 0.8791, -0.1719, notifier);
		$setuphold (negedge CLK, negedge D, 1.0617, -0.2275, notifier);
		$width (posedge CLK, 1.1469, 0, notifier);
		$width (negedge CLK, 1.4125, 0, notifier);
	endspecify
endmodule
`endcelldefine
