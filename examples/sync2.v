// Two-flop synchroniser
module sync2 (
    input  wire clk_dst,
    input  wire d_async,
    output wire q_sync
);
    reg meta;
    reg sync;

    always @(posedge clk_dst) begin
        meta <= d_async;
        sync <= meta;
    end

    assign q_sync = sync;
endmodule
