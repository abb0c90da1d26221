// addcmp: a 4-bit adder whose 5-bit sum is compared with a third operand (equal, greater
// than): the block crell block maps onto the spine cells and the least-leaky stack orders,
// and whose standby leakage it checks against the whole block in ngspice.
module addcmp (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       cin,
    input  wire [4:0] c,
    output wire [4:0] s,
    output wire       eq,
    output wire       gt
);
    assign s  = a + b + cin;
    assign eq = (s == c);
    assign gt = (s > c);
endmodule
