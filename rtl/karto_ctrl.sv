// -----------------------------------------------------------------------------
// karto_ctrl.sv    KARTO test register and mode decode
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module karto_ctrl (
    input  logic rst_n,
    input  logic sclk,
    input  logic sdi,
    input  logic sle,
    input  logic mode0,
    input  logic mode1,
    output logic en2,
    output logic en3,
    output logic en4,
    output logic sel1,
    output logic sel2,
    output logic sel3,
    output logic sel4,
    output logic sel5,
    output logic sel6,
    output logic sel7
);

    logic [5:0] shift_q;
    logic [5:0] active_q;
    logic       test_en;
    logic [1:0] unit;
    logic [2:0] channel;

    // shift register, MSB first
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            shift_q <= 6'b0;
        else
            shift_q <= {shift_q[4:0], sdi};
    end

    // active register, written only on SLE
    always_ff @(posedge sle or negedge rst_n) begin
        if (!rst_n)
            active_q <= 6'b0;
        else
            active_q <= shift_q;
    end

    assign test_en = active_q[5];
    assign unit    = active_q[4:3];
    assign channel = active_q[2:0];

    // unit enables
    assign en2 = test_en ? (unit == 2'd1) : mode0;
    assign en3 = test_en ? (unit == 2'd2) : mode1;
    assign en4 = test_en ? (unit == 2'd3) : mode1;

    // mux selects, one-hot
    assign sel1 = test_en && (channel == 3'd1);
    assign sel2 = test_en && (channel == 3'd2);
    assign sel3 = test_en && (channel == 3'd3);
    assign sel4 = test_en && (channel == 3'd4);
    assign sel5 = test_en && (channel == 3'd5);
    assign sel6 = test_en && (channel == 3'd6);
    assign sel7 = test_en && (channel == 3'd7);

endmodule
