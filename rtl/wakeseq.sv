module wakeseq (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    output logic bias_en,
    output logic amp_en,
    output logic ready
);

    localparam int AmpCount = 3;
    localparam int ReadyCount = 29;

    // any low on wake clears the whole sequence without a clock, because the
    // chip may stop clk in sleep; only the rising edge of wake is synchronised
    logic clear_n;
    assign clear_n = rst_n & wake;

    logic [1:0] sync;
    logic [4:0] count;
    logic       awake;

    // wake synchroniser; its first stage samples clear_n rather than a constant, which is the same
    // while the clear is released and needs no tie cell, whose inner node is held only by leakage
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) sync <= 2'b00;
        else          sync <= {sync[0], clear_n};

    assign awake   = sync[1];
    assign bias_en = awake;

    // wake-up timer
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n)                  count <= '0;
        else if (awake && count != '1) count <= count + 5'd1;

    // enables
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            amp_en <= 1'b0;
            ready  <= 1'b0;
        end else begin
            if (awake && count == AmpCount)   amp_en <= 1'b1;
            if (awake && count == ReadyCount) ready  <= 1'b1;
        end

endmodule
