// ==========================================================================
// su_xnx2_1.v  model of su_xnx2_1, written by sumcell char
// ==========================================================================

`timescale 1ns / 1ps
`celldefine

module su_xnx2_1 (X, XN, A, B);

	output X, XN;
	input A, B;

	// Function

	assign X = (A^B);
	assign XN = ~(A^B);

	// Timing from typ_1p20V_25C at 0.0966 ns input slew and 0.0234 pF load

	specify
		if ((B == 1'b0)) (A => X) = (0.445, 0.272);
		if ((B == 1'b1)) (A => X) = (0.316, 0.333);
		ifnone (A => X) = (0.445, 0.333);
		if ((B == 1'b0)) (A => XN) = (0.356, 0.385);
		if ((B == 1'b1)) (A => XN) = (0.296, 0.362);
		ifnone (A => XN) = (0.356, 0.385);
		if ((A == 1'b0)) (B => X) = (0.250, 0.238);
		if ((A == 1'b1)) (B => X) = (0.375, 0.286);
		ifnone (B => X) = (0.375, 0.286);
		if ((A == 1'b0)) (B => XN) = (0.322, 0.297);
		if ((A == 1'b1)) (B => XN) = (0.253, 0.315);
		ifnone (B => XN) = (0.322, 0.315);
	endspecify

endmodule
`endcelldefine
