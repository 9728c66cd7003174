// The controller keeps the valid bit and the age order of the four checkpoints and turns
// the rename stage's requests into the slice's one-hot enables. Read, allocate and restore
// enables are combinational from the registered state and this cycle's requests, so a request
// acts in the next slice cycle, and the write enables follow one register later for the
// slice's falling-edge capture. A restore frees its checkpoint with every younger one and
// squashes the group, and an illegal request is refused alone and flags error.

`timescale 1ns/1ps

module esstash_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] re_in,
    input  logic [1:0] we_in,
    input  logic [3:0] wa0,
    input  logic [3:0] wa1,
    input  logic       alloc_req,
    input  logic       release_req,
    input  logic [1:0] release_tag,
    input  logic       restore_req,
    input  logic [1:0] restore_tag,
    output logic [5:0] re,
    output logic [1:0] we,
    output logic [3:0] alloc,
    output logic [3:0] restore,
    output logic [1:0] alloc_tag,
    output logic       full,
    output logic       hold,
    output logic       error
);

    // checkpoint state
    logic [3:0] valid;
    logic [3:0][3:0] younger;

    // request legality
    logic       tag_clash;
    logic       restore_ok, release_ok, alloc_live, alloc_ok;
    logic       restore_bad, release_bad, alloc_bad;

    assign tag_clash   = restore_req && release_req && (restore_tag == release_tag);
    assign restore_ok  = restore_req && valid[restore_tag] && !tag_clash;
    assign release_ok  = release_req && valid[release_tag] && !tag_clash;
    assign restore_bad = restore_req && !restore_ok;
    assign release_bad = release_req && !release_ok;

    // A legal restore squashes the allocate before the full check.
    assign alloc_live = alloc_req && !restore_ok;
    assign alloc_ok   = alloc_live && (valid != 4'b1111);
    assign alloc_bad  = alloc_live && (valid == 4'b1111);

    // lowest free checkpoint
    logic [3:0] free, lowest, pick;
    logic [1:0] pick_tag;

    assign free   = ~valid;
    assign lowest = free & (~free + 4'd1);
    assign pick   = alloc_ok ? lowest : 4'b0000;

    always_comb begin
        case (lowest)
            4'b0010: pick_tag = 2'd1;
            4'b0100: pick_tag = 2'd2;
            4'b1000: pick_tag = 2'd3;
            default: pick_tag = 2'd0;
        endcase
    end

    // checkpoints freed this cycle
    logic [3:0] freed;

    always_comb begin
        freed = 4'b0000;
        if (restore_ok)
            freed = freed | (4'b0001 << restore_tag) | (younger[restore_tag] & valid);
        if (release_ok)
            freed = freed | (4'b0001 << release_tag);
    end

    // Port 1 carries the younger instruction, so it wins a shared entry.
    logic [1:0] we_resolved;

    assign we_resolved = {we_in[1], we_in[0] && !(we_in[1] && wa0 == wa1)};

    // slice enables for this cycle's group
    assign re        = restore_ok ? 6'b000000 : re_in;
    assign alloc     = pick;
    assign restore   = restore_ok ? (4'b0001 << restore_tag) : 4'b0000;
    assign alloc_tag = alloc_ok ? pick_tag : 2'd0;
    assign full      = (valid == 4'b1111);
    assign hold      = restore_ok;
    assign error     = restore_bad || release_bad || alloc_bad;

    // The slice captures WE at a falling edge but RE at a rising one, so the write enables
    // are registered once here. A group's writes then land in the low phase of the slice
    // cycle that runs its reads and its allocate.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid   <= 4'b0000;
            younger <= '0;
            we      <= 2'b00;
        end else begin
            valid <= (valid & ~freed) | pick;

            for (int i = 0; i < 4; i++) begin
                if (freed[i] || pick[i])
                    younger[i] <= 4'b0000;
                else
                    younger[i] <= (younger[i] & ~freed) | (valid[i] ? pick : 4'b0000);
            end

            we <= restore_ok ? 2'b00 : we_resolved;
        end
    end

endmodule
