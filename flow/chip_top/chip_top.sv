// Chip top that places one burstpixelcolumn with its own reset, request and status flops
module chip_top (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        wake_req,
    output logic        valid,
    output logic        busy,

    input  logic [15:0] pd,
    input  logic        vrst,
    input  logic        vrdrh,
    input  logic        vrdrl,
    output logic        out
);

    logic [1:0] reset_sync;
    logic       macro_rst_n;
    logic       request;
    logic       macro_valid;
    logic       macro_busy;

    // Reset synchronizer
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign macro_rst_n = reset_sync[1];

    // Request and status registers
    always_ff @(posedge clk or negedge macro_rst_n)
        if (!macro_rst_n) begin
            request <= 1'b0;
            valid   <= 1'b0;
            busy    <= 1'b0;
        end else begin
            request <= wake_req;
            valid   <= macro_valid;
            busy    <= macro_busy;
        end

    burstpixelcolumn column (
        .clk      (clk),
        .rst_n    (macro_rst_n),
        .wake_req (request),
        .valid    (macro_valid),
        .busy     (macro_busy),
        .pd       (pd),
        .vrst     (vrst),
        .vrdrh    (vrdrh),
        .vrdrl    (vrdrl),
        .out      (out)
    );

endmodule
