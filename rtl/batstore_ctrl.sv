// Input registers and clock gate of batstore. A rising CLK with CEN low passes through the
// kit clock gate as gclk, which loads the address, write data, write enable and mode into
// flops that feed the row decoder, write drivers and timing block. A cycle with CEN high
// gives no gclk pulse and leaves the registers alone, and RST_N clears every register.
module batstore_ctrl (
    input  logic        CLK,
    input  logic        CEN,
    input  logic        WEN,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        MODE,
    input  logic        RST_N,
    output logic [3:0]  addr,
    output logic [15:0] din,
    output logic        we,
    output logic        mode_q,
    output logic        gclk,
    output logic        rstb
);

  logic enable;
  logic write_enable;
  logic gated_clock;
  logic reset_n;

  assign enable       = ~CEN;
  assign write_enable = ~WEN;

  // clock gate and clock tree
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (CLK),
      .GATE(enable),
      .GCLK(gated_clock)
  );

  // One buffer drives the 22 flops and the timing block together, so the timing block's
  // address-flop copy sees the same clock edge as the address flops.
  sky130_fd_sc_hd__clkbuf_8 clock_buffer (
      .A(gated_clock),
      .X(gclk)
  );

  // reset buffers
  sky130_fd_sc_hd__buf_4 reset_buffer (
      .A(RST_N),
      .X(reset_n)
  );

  // RSTB crosses all 16 columns' output latches and the timing block, about 250 fF with the
  // drawn wire, and a 0.5 ns pulse must still clear Q at the far column.
  sky130_fd_sc_hd__buf_8 rstb_buffer (
      .A(RST_N),
      .X(rstb)
  );

  // input registers
  always_ff @(posedge gclk or negedge reset_n) begin
    if (!reset_n) begin
      addr   <= '0;
      din    <= '0;
      we     <= 1'b0;
      mode_q <= 1'b0;
    end else begin
      addr   <= A;
      din    <= D;
      we     <= write_enable;
      mode_q <= MODE;
    end
  end

endmodule
