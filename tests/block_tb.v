// ==========================================================================
// block_tb.v  scan testbench of the routed test block
// ==========================================================================

`timescale 1ns / 1ps

module block_tb;

	localparam BITS     = 4;
	localparam OPERANDS = 2 * BITS + 1;
	localparam CAPTURES = 4 * BITS;
	localparam CHAIN    = OPERANDS + CAPTURES;
	localparam HALF     = 10;

	reg clk = 1'b0;
	reg rst_n = 1'b0;
	reg scan_en = 1'b1;
	reg scan_in = 1'b0;
	wire scan_out;

	integer errors = 0;
	integer vectors = 0;

	su_block dut (.clk(clk), .rst_n(rst_n), .scan_en(scan_en), .scan_in(scan_in), .scan_out(scan_out));

	// ----------------------------------------------------------------------
	// Clock and scan steps
	// ----------------------------------------------------------------------

	// inputs change and scan_out is sampled half a period away from the rising edge
	task pulse;
		begin
			#HALF clk = 1'b1;
			#HALF clk = 1'b0;
		end
	endtask

	task shift_in(input value);
		begin
			scan_en = 1'b1;
			scan_in = value;
			pulse;
		end
	endtask

	task shift_out(output value);
		begin
			scan_en = 1'b1;
			scan_in = 1'b0;
			value = scan_out;
			pulse;
		end
	endtask

	task fail(input [8*64-1:0] what, input integer index, input expected, input actual);
		begin
			errors = errors + 1;
			if (errors <= 20)
				$display("block_tb: error at %0s%0d, expected %b, read %b", what, index, expected, actual);
		end
	endtask

	// ----------------------------------------------------------------------
	// Chain flush
	// ----------------------------------------------------------------------

	// a pattern of ones and zeros that is not periodic in the chain's length
	function pattern(input integer step);
		pattern = (step % 3 == 0) ^ (step % 7 == 1);
	endfunction

	task flush;
		integer step;
		reg value;
		begin
			for (step = 0; step < CHAIN; step = step + 1) shift_in(pattern(step));
			for (step = 0; step < CHAIN; step = step + 1) begin
				shift_out(value);
				if (value !== pattern(step)) fail("flush step ", step, pattern(step), value);
			end
		end
	endtask

	// ----------------------------------------------------------------------
	// One operand vector
	// ----------------------------------------------------------------------

	// chain order from scan_in: a, b, ci, then s, c1 to cBITS, x, xn
	task apply(input [BITS-1:0] a, input [BITS-1:0] b, input ci);
		reg [OPERANDS-1:0] operands;
		reg [CAPTURES-1:0] expected;
		reg [CAPTURES-1:0] actual;
		reg [BITS:0] carry;
		reg value;
		integer i;
		begin
			operands = {ci, b, a};
			carry[0] = ci;
			for (i = 0; i < BITS; i = i + 1) begin
				carry[i + 1] = (a[i] & b[i]) | (a[i] & carry[i]) | (b[i] & carry[i]);
				expected[i] = a[i] ^ b[i] ^ carry[i];
				expected[BITS + i] = carry[i + 1];
				expected[2 * BITS + i] = a[i] ^ b[i];
				expected[3 * BITS + i] = ~(a[i] ^ b[i]);
			end

			for (i = OPERANDS - 1; i >= 0; i = i - 1) shift_in(operands[i]);
			scan_en = 1'b0;
			pulse;
			for (i = CAPTURES - 1; i >= 0; i = i - 1) begin
				shift_out(value);
				actual[i] = value;
			end

			// captured outputs by their net names: s0, c1, x0 and xn0 onwards
			for (i = 0; i < CAPTURES; i = i + 1) begin
				if (actual[i] !== expected[i]) fail(i < BITS ? "s" : i < 2 * BITS ? "c" : i < 3 * BITS ? "x" : "xn",
				                                    i < BITS || i >= 2 * BITS ? i % BITS : i % BITS + 1,
				                                    expected[i], actual[i]);
			end
			if (errors > 0 && errors <= 20 && actual !== expected)
				$display("block_tb: at a %b, b %b, ci %b", a, b, ci);
			vectors = vectors + 1;
		end
	endtask

	// ----------------------------------------------------------------------
	// Sequence
	// ----------------------------------------------------------------------

	integer operand;

	initial begin
		#(3 * HALF) rst_n = 1'b1;
		#HALF;
		flush;
		for (operand = 0; operand < (1 << OPERANDS); operand = operand + 1)
			apply(operand[BITS-1:0], operand[2*BITS-1:BITS], operand[2*BITS]);
		if (errors == 0 && vectors == (1 << OPERANDS)) begin
			$display("block_tb: pass, %0d vectors, chain of %0d", vectors, CHAIN);
			$finish;
		end
		$display("block_tb: FAIL, %0d errors in %0d vectors", errors, vectors);
		$fatal(1);
	end

endmodule
