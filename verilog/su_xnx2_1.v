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
		if ((B == 1'b0)) (A => X) = (0.466, 0.282);
		if ((B == 1'b1)) (A => X) = (0.331, 0.358);
		ifnone (A => X) = (0.466, 0.358);
		if ((B == 1'b0)) (A => XN) = (0.364, 0.394);
		if ((B == 1'b1)) (A => XN) = (0.306, 0.377);
		ifnone (A => XN) = (0.364, 0.394);
		if ((A == 1'b0)) (B => X) = (0.263, 0.249);
		if ((A == 1'b1)) (B => X) = (0.401, 0.306);
		ifnone (B => X) = (0.401, 0.306);
		if ((A == 1'b0)) (B => XN) = (0.330, 0.309);
		if ((A == 1'b1)) (B => XN) = (0.258, 0.329);
		ifnone (B => XN) = (0.330, 0.329);
	endspecify

endmodule
`endcelldefine
