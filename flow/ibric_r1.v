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
    wire clock_root;
    wire clock_bar;
    wire retimer_clk;
    wire retimer_clk_n;
    wire latch_clk;
    wire latch_clk_n;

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
        .CLK   (retimer_clk),
        .CLK_N (retimer_clk_n),
        .Q     (retimed_q),
        .Q_N   (retimed_q_n),
        .TAILB (tailb),
        .SWREF (swref)
    );

    // The latch is open while CLK is low. The CML cells have no Liberty, so
    // no timing check covers the hand-over from C2S to the capture flip-flop.
    RXLATCH latch (
        .D     (retimed_q),
        .D_N   (retimed_q_n),
        .CLK   (latch_clk),
        .CLK_N (latch_clk_n),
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

    // CML clocks, one kit inverter on each clock pin, behind a root buffer.
    // The pins in phase with CLK take their inverters from a splitting
    // inverter, so they lag the others by its delay.
    sg13g2_buf_16 cml_clock_root (
        .A (CLK),
        .X (clock_root)
    );

    sg13g2_inv_16 cml_clock_splitter (
        .A (clock_root),
        .Y (clock_bar)
    );

    sg13g2_inv_16 retimer_clock_driver (
        .A (clock_bar),
        .Y (retimer_clk)
    );

    sg13g2_inv_16 retimer_clock_n_driver (
        .A (clock_root),
        .Y (retimer_clk_n)
    );

    sg13g2_inv_16 latch_clock_driver (
        .A (clock_root),
        .Y (latch_clk)
    );

    sg13g2_inv_16 latch_clock_n_driver (
        .A (clock_bar),
        .Y (latch_clk_n)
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
