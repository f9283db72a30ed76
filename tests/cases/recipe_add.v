// recipe_add.v -- the README's Yosys recipe is run on this (tests/parts/recipe.tcl):
// an 8-bit three-operand sum, whose adders must reach anvil fa_1/ha_1 cells
module recipe_add (input [7:0] a, input [7:0] b, input [7:0] c, output [9:0] y);
    assign y = a + b + c;
endmodule
