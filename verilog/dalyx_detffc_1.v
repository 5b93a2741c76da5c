// dalyx_detffc_1
// Written by python3 -m char.verilog from build/lib/dalyx_typ_1p20V_25C.lib: delays are each table's centre entry,
// set-up, hold and pulse widths each table's largest.
`timescale 1ns/1ps
`celldefine
module dalyx_detffc_1 (Q, CLK, D);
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
		(posedge CLK => (Q : D)) = (0.4946, 0.3423);
		(negedge CLK => (Q : D)) = (0.4291, 0.4256);
		$setuphold (posedge CLK, posedge D, 0.4143, -0.0430, notifier);
		$setuphold (posedge CLK, negedge D, 0.6068, -0.1660, notifier);
		$setuphold (negedge CLK, posedge D, 1.0186, -0.2041, notifier);
		$setuphold (negedge CLK, negedge D, 1.2310, -0.3242, notifier);
		$width (posedge CLK, 1.3438, 0, notifier);
		$width (negedge CLK, 0.5594, 0, notifier);
	endspecify
endmodule
`endcelldefine
