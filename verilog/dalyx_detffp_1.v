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
		(posedge CLK => (Q : D)) = (0.3053, 0.4195);
		(negedge CLK => (Q : D)) = (0.6959, 0.3904);
		$setuphold (posedge CLK, posedge D, 0.5936, 0.1533, notifier);
		$setuphold (posedge CLK, negedge D, 0.5437, 0.2266, notifier);
		$setuphold (negedge CLK, posedge D, 0.5072, -0.1191, notifier);
		$setuphold (negedge CLK, negedge D, 0.6832, -0.2773, notifier);
		$width (posedge CLK, 0.3125, 0, notifier);
		$width (negedge CLK, 0.5469, 0, notifier);
	endspecify
endmodule
`endcelldefine
