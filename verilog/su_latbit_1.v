// ==========================================================================
// su_latbit_1.v  model of su_latbit_1, written by sumcell char
// ==========================================================================

`timescale 1ns / 1ps
`celldefine

module su_latbit_1 (RBL, D, WE, WE_N, RE);

	inout RBL;
	input D, WE, WE_N, RE;

	// Function

	reg IQ;

	always @(*) if (WE) IQ = D;

	assign RBL = RE ? IQ : 1'bz;

	// Timing from typ_1p20V_25C at 0.0966 ns input slew and 0.0234 pF load, constraints at 0.0186 ns slews

	specify
		(D => RBL) = (0.313, 0.320);
		(posedge WE => (RBL +: D)) = (0.285, 0.286);
		(RE => RBL) = (0.222, 0.151, 0.003, 0.222, 0.069, 0.151);
		$setuphold(negedge WE, D, 0.165, -0.090);
		$width(posedge WE, 0.131);
	endspecify

endmodule
`endcelldefine
