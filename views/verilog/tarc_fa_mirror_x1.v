// tarc_fa_mirror_x1: static mirror full adder, function only until tarc lib adds timing.
`timescale 1ns/10ps
`celldefine
module tarc_fa_mirror_x1 (S, CO, A, B, CI);

	output S, CO;
	input A, B, CI;

	// Function
	wire carry_ab, carry_aci, carry_bci;

	xor (S, A, B, CI);
	and (carry_ab, A, B);
	and (carry_aci, A, CI);
	and (carry_bci, B, CI);
	or (CO, carry_ab, carry_aci, carry_bci);

endmodule
`endcelldefine
