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
		(posedge CLK => (Q : D)) = (0.3068, 0.4174);
		(negedge CLK => (Q : D)) = (0.6863, 0.3862);
		$setuphold (posedge CLK, posedge D, 0.5902, 0.1445, notifier);
		$setuphold (posedge CLK, negedge D, 0.5371, 0.1445, notifier);
		$setuphold (negedge CLK, posedge D, 0.5139, -0.1162, notifier);
		$setuphold (negedge CLK, negedge D, 0.7098, -0.2773, notifier);
		$width (posedge CLK, 0.3187, 0, notifier);
		$width (negedge CLK, 0.5250, 0, notifier);
	endspecify
endmodule
`endcelldefine
