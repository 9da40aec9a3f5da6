//======================================================================
// ifnone_level_path.v    Kit-form cell whose ifnone path has no edge
//======================================================================

`timescale 1ns/10ps
`celldefine
module case_and2 (X, A, B);
	output X;
	input A, B;

	and (X, A, B);

	specify
		if (B == 1'b1)
			(posedge A => (X : A)) = (0.0,0.0);
		ifnone 
			(A => X) = (0.0,0.0);
		(B => X) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
module case_or2 (X, A, B);
	output X;
	input A, B;

	or (X, A, B);

	specify
		(A => X) = (0.0,0.0);
		if (A == 1'b0)
			(negedge B => (X:B)) = (0.0,0.0);
		ifnone 
			(negedge B => (X:B)) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine
