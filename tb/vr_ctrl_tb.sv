// vr_ctrl bench: the 256 input vectors against a reference model, and the reset test
//
// Compiled twice by benches/logic.py: with rtl/vr_ctrl.sv, and with the synthesised netlist
// build/vr_ctrl.v and the kit's sky130_fd_sc_hd cell models (FUNCTIONAL, USE_POWER_PINS).
// Both views have the supply ports VDD and VSS under USE_POWER_PINS; the RTL leaves them unused.
//
// Printed lines (benches/logic.py reads every line and refuses any other):
//   fail <vector> <output> got <value> expected <value>
//   unknown <phase> <output> <value>
//   <name> = <integer>          for vectors, outputs, reset_checks, failures, unknown_outputs,
//                               unpowered_unknown (outputs not 0 or 1 with both supplies at 0)
//   done

`timescale 1ns / 1ps
`default_nettype none

module vr_ctrl_tb;

    // Inputs change on a 10 MHz frame (architecture: the logic's virtual clock) and are
    // checked half a frame later, so a check never falls at the instant its inputs change.
    localparam time FRAME = 100ns;
    localparam time SETTLE = 50ns;
    localparam int NOUT = 16;

    // The supply ports are inout: the bench drives them through wires
    logic       vdd_src, vss_src;
    wire        vdd = vdd_src;
    wire        vss = vss_src;
    logic       pd;
    logic [4:0] trim;
    logic [1:0] tsel;
    wire  [NOUT-1:0] out;

    vr_ctrl dut (
        .VDD(vdd), .VSS(vss),
        .pd(pd),
        .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
        .tsel1(tsel[1]), .tsel0(tsel[0]),
        .en(out[15]), .en_b(out[14]),
        .s4(out[13]), .s3(out[12]), .s2(out[11]), .s1(out[10]), .s0(out[9]),
        .sb4(out[8]), .sb3(out[7]), .sb2(out[6]), .sb1(out[5]), .sb0(out[4]),
        .tout(out[3]), .toutb(out[2]), .tvbe(out[1]), .tvbeb(out[0])
    );

    function automatic string out_name(input int i);
        case (i)
            15: return "en";     14: return "en_b";
            13: return "s4";     12: return "s3";    11: return "s2";    10: return "s1";     9: return "s0";
             8: return "sb4";     7: return "sb3";    6: return "sb2";    5: return "sb1";    4: return "sb0";
             3: return "tout";    2: return "toutb";  1: return "tvbe";   0: return "tvbeb";
            default: return "none";
        endcase
    endfunction

    // Reference model, from the block's description in the architecture:
    // PD high: bias off (en low), every trim switch open, nothing onto TP; whatever the other pins hold.
    // PD low: bias on; switch k closed (segment k shorted) when TRIM bit k is 0;
    //   TSEL 01 puts VOUT onto TP, 10 the VBE replica, 00 and 11 nothing.
    // Every switch line has its complement beside it.
    function automatic logic [NOUT-1:0] model(input logic pd_i, input logic [4:0] trim_i,
                                             input logic [1:0] tsel_i);
        logic       bias_on, to_vout, to_vbe;
        logic [4:0] closed;
        if (pd_i === 1'b1) begin
            bias_on = 1'b0;
            closed  = 5'b00000;
            to_vout = 1'b0;
            to_vbe  = 1'b0;
        end else begin
            bias_on = 1'b1;
            for (int k = 0; k < 5; k++) closed[k] = (trim_i[k] === 1'b0);
            case (tsel_i)
                2'b01:   begin to_vout = 1'b1; to_vbe = 1'b0; end
                2'b10:   begin to_vout = 1'b0; to_vbe = 1'b1; end
                default: begin to_vout = 1'b0; to_vbe = 1'b0; end
            endcase
        end
        return {bias_on, !bias_on, closed, ~closed, to_vout, !to_vout, to_vbe, !to_vbe};
    endfunction

    int failures = 0;
    int vectors = 0;
    int reset_checks = 0;
    int unknown_outputs = 0;
    int unpowered_unknown = 0;

    // Reset test: supplies from X, then 0, then up, with PD high and every other input
    // at the given value (X or Z); after the supplies are up every output must be 0 or 1,
    // and equal to the model's power-down state (a defined but wrong value is a failure).
    task automatic reset_phase(input string phase, input logic other);
        logic [NOUT-1:0] want;
        pd = 1'b1;
        trim = {5{other}};
        tsel = {2{other}};
        vdd_src = 1'bx;
        vss_src = 1'bx;
        #(FRAME);
        vdd_src = 1'b0;
        vss_src = 1'b0;
        #(FRAME);
        // Unpowered: the kit's cell models give X; the RTL has no supplies and stays defined.
        for (int i = NOUT - 1; i >= 0; i--)
            if (out[i] !== 1'b0 && out[i] !== 1'b1) unpowered_unknown++;
        vdd_src = 1'b1;
        #(SETTLE);
        want = model(1'b1, 5'b00000, 2'b00);
        for (int i = NOUT - 1; i >= 0; i--) begin
            reset_checks++;
            if (out[i] !== 1'b0 && out[i] !== 1'b1) begin
                unknown_outputs++;
                $display("unknown %s %s %b", phase, out_name(i), out[i]);
            end else if (out[i] !== want[i]) begin
                failures++;
                $display("fail %s %s got %b expected %b", phase, out_name(i), out[i], want[i]);
            end
        end
        #(FRAME - SETTLE);
    endtask

    initial begin
        reset_phase("reset_x", 1'bx);
        reset_phase("reset_z", 1'bz);

        // Every input vector, supplies up
        vdd_src = 1'b1;
        vss_src = 1'b0;
        for (int v = 0; v < 256; v++) begin
            logic [NOUT-1:0] want;
            {pd, trim, tsel} = v[7:0];
            #(SETTLE);
            want = model(v[7], v[6:2], v[1:0]);
            vectors++;
            for (int i = NOUT - 1; i >= 0; i--) begin
                if (out[i] !== want[i]) begin
                    failures++;
                    $display("fail 0x%02h %s got %b expected %b", v[7:0], out_name(i), out[i], want[i]);
                end
            end
            #(FRAME - SETTLE);
        end

        $display("vectors = %0d", vectors);
        $display("outputs = %0d", NOUT);
        $display("reset_checks = %0d", reset_checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("unpowered_unknown = %0d", unpowered_unknown);
        $display("done");
        $finish(0);
    end

endmodule

`default_nettype wire
