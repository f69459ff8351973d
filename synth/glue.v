module soloseed_mapping_glue (
    input a,
    input b,
    input enable,
    output mixed,
    output reg held
);
    assign mixed = a ^ b;

    // level-sensitive on purpose, so synthesis infers exactly one latch
    always @*
        if (enable)
            held = mixed;
endmodule
