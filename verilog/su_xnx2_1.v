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
		if ((B == 1'b0)) (A => X) = (0.339, 0.266);
		if ((B == 1'b1)) (A => X) = (0.272, 0.281);
		ifnone (A => X) = (0.339, 0.281);
		if ((B == 1'b0)) (A => XN) = (0.334, 0.287);
		if ((B == 1'b1)) (A => XN) = (0.222, 0.339);
		ifnone (A => XN) = (0.334, 0.339);
		if ((A == 1'b0)) (B => X) = (0.194, 0.224);
		if ((A == 1'b1)) (B => X) = (0.293, 0.254);
		ifnone (B => X) = (0.293, 0.254);
		if ((A == 1'b0)) (B => XN) = (0.292, 0.264);
		if ((A == 1'b1)) (B => XN) = (0.198, 0.241);
		ifnone (B => XN) = (0.292, 0.264);
	endspecify

endmodule
`endcelldefine
