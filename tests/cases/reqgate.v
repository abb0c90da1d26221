// reqgate: a grant, active low, when any of three requests is up while the block is enabled
// and the bus is free; two such channels share the enable.  The proof block's second design:
// it maps onto the OAI311 that addcmp leaves unused.
module reqgate (
    input  wire [2:0] req0,
    input  wire [2:0] req1,
    input  wire       en,
    input  wire [1:0] free,
    output wire [1:0] grant_n
);
    assign grant_n[0] = ~((req0[0] | req0[1] | req0[2]) & en & free[0]);
    assign grant_n[1] = ~((req1[0] | req1[1] | req1[2]) & en & free[1]);
endmodule
