// Pattern bench's digital side for d_cosim: rename-stage ROM, esstash_ctrl and the slice's inputs

`timescale 1ns/1ps

module pattern_top (
    input  logic       CLK,
    output logic [5:0] RE,
    output logic [3:0] RA0,
    output logic [3:0] RA1,
    output logic [3:0] RA2,
    output logic [3:0] RA3,
    output logic [3:0] RA4,
    output logic [3:0] RA5,
    output logic [1:0] WE,
    output logic [3:0] WA0 = '0,
    output logic [3:0] WA1 = '0,
    output logic [5:0] WD0 = '0,
    output logic [5:0] WD1 = '0,
    output logic [3:0] ALLOC,
    output logic [3:0] RESTORE,
    output logic       MODE,
    output logic       RST_N
);

`include "pattern_stim.svh"

    // Power-on values come from the declarations because the bench has no reset pin.
    // RST_N starts unknown and falls one delta after time 0, so the controller's reset
    // process is already waiting for the edge and clears its state before the first clock.
    int          row = 0;
    stim_t       stim = '0;

    initial #0 RST_N = 1'b0;

    // rename stage, with the controller in reset until edge RESET_ROWS
    always @(posedge CLK) begin
        stim  <= stim_row(row);
        row   <= (row < STIM_ROWS) ? row + 1 : row;
        RST_N <= (row >= RESET_ROWS);
    end

    // read addresses and mode go straight to the slice with re, alloc and restore
    assign RA0  = stim.ra0;
    assign RA1  = stim.ra1;
    assign RA2  = stim.ra2;
    assign RA3  = stim.ra3;
    assign RA4  = stim.ra4;
    assign RA5  = stim.ra5;
    assign MODE = stim.mode;

    // write addresses and data registered once, like we
    always_ff @(posedge CLK) begin
        WA0 <= stim.wa0;
        WA1 <= stim.wa1;
        WD0 <= stim.wd0;
        WD1 <= stim.wd1;
    end

    esstash_ctrl ctrl (
        .clk         (CLK),
        .rst_n       (RST_N),
        .re_in       (stim.re_in),
        .we_in       (stim.we_in),
        .wa0         (stim.wa0),
        .wa1         (stim.wa1),
        .alloc_req   (stim.alloc_req),
        .release_req (stim.release_req),
        .release_tag (stim.release_tag),
        .restore_req (stim.restore_req),
        .restore_tag (stim.restore_tag),
        .re          (RE),
        .we          (WE),
        .alloc       (ALLOC),
        .restore     (RESTORE),
        .alloc_tag   (),
        .full        (),
        .hold        (),
        .error       ()
    );

endmodule
