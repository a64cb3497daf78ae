// ==========================================================================
// block_tb.v  scan testbench of the routed test block
// ==========================================================================

`timescale 1ns / 1ps

module block_tb;

	localparam BITS     = 4;
	localparam WORDS    = 4;
	localparam WIDTH    = 4;
	localparam OPERANDS = 2 * BITS + 1;
	localparam STAGE    = WIDTH + 4;
	localparam LOADS    = OPERANDS + STAGE;
	localparam RESULTS  = 4 * BITS;
	localparam CAPTURES = RESULTS + WIDTH;
	localparam CHAIN    = LOADS + CAPTURES;
	localparam HALF     = 10;

	reg clk = 1'b0;
	reg rst_n = 1'b0;
	reg scan_en = 1'b1;
	reg scan_in = 1'b0;
	reg update = 1'b0;
	reg write_enable = 1'b0;
	wire scan_out;

	integer errors = 0;
	integer vectors = 0;
	integer writes = 0;
	integer reads = 0;

	// the testbench's copy of the array and the word that the update register reads
	reg [WIDTH-1:0] memory [0:WORDS-1];
	reg [1:0] read_word = 2'd0;

	su_block dut (.clk(clk), .rst_n(rst_n), .scan_en(scan_en), .scan_in(scan_in), .update(update),
	              .write_enable(write_enable), .scan_out(scan_out));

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
	// Capture and compare
	// ----------------------------------------------------------------------

	// chain order from scan_in: a, b, ci, data, waddr, raddr, then s, c1 to cBITS, x, xn, rbl
	task capture(input [BITS-1:0] a, input [BITS-1:0] b, input ci);
		reg [CAPTURES-1:0] expected;
		reg [CAPTURES-1:0] actual;
		reg [BITS:0] carry;
		reg value;
		integer i;
		begin
			carry[0] = ci;
			for (i = 0; i < BITS; i = i + 1) begin
				carry[i + 1] = (a[i] & b[i]) | (a[i] & carry[i]) | (b[i] & carry[i]);
				expected[i] = a[i] ^ b[i] ^ carry[i];
				expected[BITS + i] = carry[i + 1];
				expected[2 * BITS + i] = a[i] ^ b[i];
				expected[3 * BITS + i] = ~(a[i] ^ b[i]);
			end
			expected[CAPTURES-1:RESULTS] = memory[read_word];

			scan_en = 1'b0;
			pulse;
			for (i = CAPTURES - 1; i >= 0; i = i - 1) begin
				shift_out(value);
				actual[i] = value;
			end

			// captured outputs by their net names: s0, c1, x0, xn0 and rbl0 onwards
			for (i = 0; i < CAPTURES; i = i + 1) begin
				if (actual[i] !== expected[i])
					fail(i < BITS ? "s" : i < 2 * BITS ? "c" : i < 3 * BITS ? "x" : i < RESULTS ? "xn" : "rbl",
					     i < BITS ? i : i < 2 * BITS ? i - BITS + 1 : i < 3 * BITS ? i - 2 * BITS :
					     i < RESULTS ? i - 3 * BITS : i - RESULTS, expected[i], actual[i]);
			end
			if (errors > 0 && errors <= 20 && actual !== expected)
				$display("block_tb: at a %b, b %b, ci %b, word %0d", a, b, ci, read_word);
		end
	endtask

	// ----------------------------------------------------------------------
	// One operand vector
	// ----------------------------------------------------------------------

	// the operands alone are shifted in, so the stage behind them fills with other bits, which the
	// update register must keep from the array
	task apply(input [BITS-1:0] a, input [BITS-1:0] b, input ci);
		reg [OPERANDS-1:0] operands;
		integer i;
		begin
			operands = {ci, b, a};
			for (i = OPERANDS - 1; i >= 0; i = i - 1) shift_in(operands[i]);
			capture(a, b, ci);
			vectors = vectors + 1;
		end
	endtask

	// ----------------------------------------------------------------------
	// Array access
	// ----------------------------------------------------------------------

	// a full load of operands and stage, and one clock that moves the stage into the update register
	task load(input [WIDTH-1:0] data, input [1:0] write_address, input [1:0] read_address);
		reg [LOADS-1:0] bits;
		integer i;
		begin
			bits = {read_address, write_address, data, {OPERANDS{1'b0}}};
			for (i = LOADS - 1; i >= 0; i = i - 1) shift_in(bits[i]);
			scan_en = 1'b0;
			update = 1'b1;
			pulse;
			update = 1'b0;
			read_word = read_address;
		end
	endtask

	// the word line is pulsed while the clock rests low and the update register holds
	task write(input [1:0] word, input [WIDTH-1:0] data);
		begin
			load(data, word, read_word);
			#(HALF / 2) write_enable = 1'b1;
			#HALF write_enable = 1'b0;
			#(HALF / 2);
			memory[word] = data;
			writes = writes + 1;
		end
	endtask

	task read(input [1:0] word);
		begin
			load(~memory[word], ~word, word);
			capture(0, 0, 1'b0);
			reads = reads + 1;
		end
	endtask

	// every column holds both values among the four words
	function [WIDTH-1:0] word_data(input [1:0] word);
		word_data = {word[1], word[0], ~word[1], ~word[0]};
	endfunction

	task read_all;
		integer word;
		begin
			for (word = 0; word < WORDS; word = word + 1) read(word);
		end
	endtask

	// ----------------------------------------------------------------------
	// Sequence
	// ----------------------------------------------------------------------

	integer operand;
	integer word;

	initial begin
		#(3 * HALF) rst_n = 1'b1;
		#HALF;
		flush;

		// distinct words, then their complements over them
		for (word = 0; word < WORDS; word = word + 1) write(word, word_data(word));
		read_all;
		for (word = 0; word < WORDS; word = word + 1) write(word, ~word_data(word));
		read_all;

		// an update without the write pulse writes nothing
		load(~memory[2], 2'd2, 2'd2);
		capture(0, 0, 1'b0);
		reads = reads + 1;

		for (operand = 0; operand < (1 << OPERANDS); operand = operand + 1)
			apply(operand[BITS-1:0], operand[2*BITS-1:BITS], operand[2*BITS]);

		// the shifts of the vectors left every word as written
		read_all;

		if (errors == 0 && vectors == (1 << OPERANDS) && writes == 2 * WORDS && reads == 3 * WORDS + 1) begin
			$display("block_tb: pass, %0d vectors, %0d writes, %0d reads, chain of %0d", vectors, writes, reads,
			         CHAIN);
			$finish;
		end
		$display("block_tb: FAIL, %0d errors in %0d vectors, %0d writes and %0d reads", errors, vectors, writes,
		         reads);
		$fatal(1);
	end

endmodule
