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
		(D => RBL) = (0.321, 0.322);
		(posedge WE => (RBL +: D)) = (0.294, 0.291);
		(RE => RBL) = (0.230, 0.153, 0.003, 0.230, 0.065, 0.153);
		$setuphold(negedge WE, D, 0.155, -0.089);
		$width(posedge WE, 0.126);
	endspecify

endmodule
`endcelldefine
