// vetref control logic

module vr_ctrl (
    // Supply pins, for the transistor netlist only
`ifdef USE_POWER_PINS
    inout  wire  VDD,
    inout  wire  VSS,
`endif
    input  logic pd,
    input  logic trim4,
    input  logic trim3,
    input  logic trim2,
    input  logic trim1,
    input  logic trim0,
    input  logic tsel1,
    input  logic tsel0,
    output logic en,
    output logic en_b,
    output logic s4,
    output logic s3,
    output logic s2,
    output logic s1,
    output logic s0,
    output logic sb4,
    output logic sb3,
    output logic sb2,
    output logic sb1,
    output logic sb0,
    output logic tout,
    output logic toutb,
    output logic tvbe,
    output logic tvbeb
);

    // Bias enable
    assign en   = ~pd;
    assign en_b = pd;

    // Trim switches
    // Switch k closed (segment k shorted) when trim bit k is 0, so VOUT
    // rises with the code; power-down opens every switch.
    assign s4  = ~trim4 & ~pd;
    assign s3  = ~trim3 & ~pd;
    assign s2  = ~trim2 & ~pd;
    assign s1  = ~trim1 & ~pd;
    assign s0  = ~trim0 & ~pd;
    assign sb4 = ~s4;
    assign sb3 = ~s3;
    assign sb2 = ~s2;
    assign sb1 = ~s1;
    assign sb0 = ~s0;

    // Test mux selects
    assign tout  = ~tsel1 &  tsel0 & ~pd;
    assign tvbe  =  tsel1 & ~tsel0 & ~pd;
    assign toutb = ~tout;
    assign tvbeb = ~tvbe;

endmodule
