// block netlist cut off in the middle of an instance, for the scan testbench's tests

module su_block (clk, rst_n, scan_en, scan_in, scan_out);

	input clk, rst_n, scan_en, scan_in;
	output scan_out;

	sg13g2_sdfrbp_1 op_a0 (.CLK(clk), .RESET_B(rst_n), .SCE(scan_en), .SCD(scan_in), .D(a0), .Q(a
