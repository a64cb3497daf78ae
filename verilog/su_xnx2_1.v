// ==========================================================================
// su_xnx2_1.v  dual-output XOR/XNOR, drive 1
// ==========================================================================

`timescale 1ns / 1ps

module su_xnx2_1 (X, XN, A, B);

	output X, XN;
	input A, B;

	// Function

	xor (X, A, B);
	xnor (XN, A, B);

endmodule
