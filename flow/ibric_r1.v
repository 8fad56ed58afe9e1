// ==============================================================================
// ibric_r1.v  Release 1 block of the IBRIC cells
// ==============================================================================

// The IBRIC cells have no Liberty yet, so ORFS takes this netlist as it stands
// (SYNTH_NETLIST_FILES), and global connections join the rails.
module ibric_r1 (
    input  A,
    input  A_N,
    input  CLK,
    input  RESET_B,
    output Q
);

    // Nets
    wire tailb;
    wire swref;
    wire enable;
    wire line_p;
    wire line_n;
    wire rx_y;
    wire rx_y_n;
    wire retimed_q;
    wire retimed_q_n;
    wire latched_q;
    wire latched_q_n;
    wire c2s_y;
    wire clock;
    wire cml_clock;
    wire cml_clock_n;

    // Bias
    sg13g2_tiehi enable_tie (
        .L_HI (enable)
    );

    BIASMIR bias (
        .EN    (enable),
        .NB    (tailb),
        .SWREF (swref),
        .TAILB (tailb)
    );

    // Line
    TXDRV_X1 driver (
        .A     (A),
        .A_N   (A_N),
        .Y     (line_p),
        .Y_N   (line_n),
        .TAILB (tailb),
        .SWREF (swref)
    );

    TERM50 termination (
        .P     (line_p),
        .N     (line_n),
        .TAILB (tailb),
        .SWREF (swref)
    );

    RXAMP receiver (
        .A     (line_p),
        .A_N   (line_n),
        .Y     (rx_y),
        .Y_N   (rx_y_n),
        .TAILB (tailb),
        .SWREF (swref)
    );

    // Retiming
    RXMSFF retimer (
        .D     (rx_y),
        .D_N   (rx_y_n),
        .CLK   (cml_clock),
        .CLK_N (cml_clock_n),
        .Q     (retimed_q),
        .Q_N   (retimed_q_n),
        .TAILB (tailb),
        .SWREF (swref)
    );

    // The latch is open while CLK is low, so C2S's output changes half a
    // period away from the capture flip-flop's rising edge. The CML cells
    // have no Liberty, so no timing check covers that hand-over.
    RXLATCH latch (
        .D     (retimed_q),
        .D_N   (retimed_q_n),
        .CLK   (cml_clock_n),
        .CLK_N (cml_clock),
        .Q     (latched_q),
        .Q_N   (latched_q_n),
        .TAILB (tailb),
        .SWREF (swref)
    );

    C2S converter (
        .A     (latched_q),
        .A_N   (latched_q_n),
        .Y     (c2s_y),
        .TAILB (tailb),
        .SWREF (swref)
    );

    // CML clocks
    sg13g2_buf_2 cml_clock_buffer (
        .A (CLK),
        .X (cml_clock)
    );

    sg13g2_inv_2 cml_clock_inverter (
        .A (CLK),
        .Y (cml_clock_n)
    );

    // Capture
    sg13g2_buf_2 clock_buffer (
        .A (CLK),
        .X (clock)
    );

    sg13g2_dfrbp_1 capture (
        .CLK     (clock),
        .D       (c2s_y),
        .RESET_B (RESET_B),
        .Q       (Q),
        .Q_N     ()
    );

endmodule
