// dalyx_detffp_1
// Written by python3 -m char.verilog from build/lib/dalyx_typ_1p20V_25C.lib: delays are each table's centre entry,
// set-up, hold and pulse widths each table's largest.
`timescale 1ns/1ps
`celldefine
module dalyx_detffp_1 (Q, CLK, D);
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
		(posedge CLK => (Q : D)) = (0.2697, 0.3511);
		(negedge CLK => (Q : D)) = (0.3415, 0.2879);
		$setuphold (posedge CLK, posedge D, 0.5404, 0.3760, notifier);
		$setuphold (posedge CLK, negedge D, 0.4840, -0.1514, notifier);
		$setuphold (negedge CLK, posedge D, 0.5006, 0.2969, notifier);
		$setuphold (negedge CLK, negedge D, 0.6932, 0.2939, notifier);
		$width (posedge CLK, 0.3594, 0, notifier);
		$width (negedge CLK, 0.3219, 0, notifier);
	endspecify
endmodule
`endcelldefine
