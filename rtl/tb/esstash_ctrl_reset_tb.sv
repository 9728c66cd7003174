// Reset test of esstash_ctrl: every output must be 0 or 1 once reset is asserted

`timescale 1ns/1ps

module esstash_ctrl_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [5:0] re_in = '0;
    logic [1:0] we_in = '0;
    logic [3:0] wa0 = '0, wa1 = '0;
    logic       alloc_req = 1'b0, release_req = 1'b0, restore_req = 1'b0;
    logic [1:0] release_tag = '0, restore_tag = '0;

    logic [5:0] re;
    logic [1:0] we;
    logic [3:0] alloc, restore;
    logic [1:0] alloc_tag;
    logic       full, hold, error;

    esstash_ctrl dut (.*);

    int unknown = 0;
    int samples = 0;

    // one sample counts each unknown output bit
    task automatic sample(input string where);
        logic [20:0] outputs;
        outputs = {re, we, alloc, restore, alloc_tag, full, hold, error};
        samples++;
        for (int i = 0; i < $bits(outputs); i++) begin
            if ($isunknown(outputs[i])) begin
                unknown++;
                if (unknown <= 20)
                    $display("unknown output bit %0d %s: %b", i, where, outputs);
            end
        end
    endtask

    task automatic tick;
        #4 clk = 1'b1;
        #5 clk = 1'b0;
        #1;
    endtask

    // The reset is asserted with no clock running, so the check covers the asynchronous
    // path, then held over two edges and released away from an edge.
    initial begin
        #3 rst_n = 1'b0;
        #1 sample("in reset, before any clock edge");
        tick;
        sample("in reset, after one edge");
        tick;
        sample("in reset, after two edges");
        #2 rst_n = 1'b1;
        #1 sample("just after reset");

        repeat (4) begin
            tick;
            sample("idle after reset");
        end

        // defined requests of every kind after reset
        for (int n = 0; n < 64; n++) begin
            re_in       = 6'(n * 37);
            we_in       = 2'(n);
            wa0         = 4'(n % 3);
            wa1         = 4'(n % 5);
            alloc_req   = n[0];
            release_req = n[1] & n[2];
            release_tag = 2'(n >> 3);
            restore_req = (n % 7) == 3;
            restore_tag = 2'(n >> 2);
            #1 sample("with requests");
            tick;
            sample("after a request edge");
        end

        if (samples == 0)
            $display("no samples taken");
        else
            $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
