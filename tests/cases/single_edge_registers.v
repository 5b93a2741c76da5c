// Single-edge registers for the dont_use test
module single_edge_registers (clock, reset_n, data, rising, falling, cleared);
	input clock, reset_n;
	input [1:0] data;
	output reg [1:0] rising, falling, cleared;

	always @(posedge clock)
		rising <= data;

	always @(negedge clock)
		falling <= data;

	always @(posedge clock or negedge reset_n)
		if (!reset_n)
			cleared <= 2'b00;
		else
			cleared <= data;
endmodule
