// titlo_ctrl_tb: self-checking bench of the serial control register (Icarus, iverilog -g2012).
//
// The bench drives the pins as a tester would (sclk at 20 MHz, sle raised about a period after
// the last rising sclk edge), with sdi valid only 10 ns either side of each rising sclk edge,
// and keeps its own reference model of the register, written from the frame's definition and
// not from the RTL: the model watches sdi at each rising sclk edge, keeps the last eight bits
// as a number, and on each rising sle edge splits that number into en, band and bias. Reset
// (rst_n low) puts the model's outputs and its bit history to the reset frame (en 0, band 8,
// bias 4).
//
// Checks (each compares all eight output bits with the model): during reset, right after reset
// is released (before any frame), after every sclk edge while shifting (outputs held), just
// before and just after every rising sle edge, after every falling sle edge, and while sle is
// held high. Directed frames come first, then random ones from a fixed seed.
//
// It prints "failures = N" (checks whose known outputs differ from the model) and
// "unknown_outputs = M" (output bits that were X or Z, summed over the checks from the first
// reset on; a reset test).
`timescale 1ns / 1ps

module titlo_ctrl_tb;

  localparam real TCK = 50.0;  // sclk period, ns (20 MHz, as flow/titlo_ctrl.sdc)
  localparam int  N_RANDOM = 400;  // random frames

  logic       sclk, sdi, sle, rst_n;
  logic       en;
  logic [3:0] band;
  logic [2:0] bias;

  titlo_ctrl dut (
      .sclk (sclk),
      .sdi  (sdi),
      .sle  (sle),
      .rst_n(rst_n),
      .en   (en),
      .band (band),
      .bias (bias)
  );

  // ---- reference model --------------------------------------------------------------------
  // hist: the last eight bits seen on sdi, the latest in the units place (0 to 255).
  // m_en, m_band, m_bias: what the outputs must show.
  int hist;
  int m_en, m_band, m_bias;

  function automatic int reset_frame_number();
    // en 0, band 8, bias 4, in the frame's order: en * 128 + band * 8 + bias.
    return 0 * 128 + 8 * 8 + 4;
  endfunction

  task automatic model_reset();
    hist   = reset_frame_number();
    m_en   = 0;
    m_band = 8;
    m_bias = 4;
  endtask

  always @(posedge sclk) if (rst_n === 1'b1) hist = (hist * 2 + (sdi ? 1 : 0)) % 256;

  always @(posedge sle)
    if (rst_n === 1'b1) begin
      m_en   = hist / 128;
      m_band = (hist / 8) % 16;
      m_bias = hist % 8;
    end

  always @(negedge rst_n) model_reset();

  // ---- checks -----------------------------------------------------------------------------
  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;
  int frames = 0;
  bit armed = 0;  // set at the first reset: nothing before it is judged

  task automatic check(input string where);
    logic [7:0] got;
    int n_unknown;
    if (!armed) return;
    checks++;
    got = {en, band, bias};
    n_unknown = 0;
    for (int i = 0; i < 8; i++) if (got[i] !== 1'b0 && got[i] !== 1'b1) n_unknown++;
    if (n_unknown > 0) begin
      if (unknown_outputs < 20)
        $display("UNKNOWN at %0t (%s): en %b band %b bias %b", $time, where, en, band, bias);
      unknown_outputs += n_unknown;
    end else if (en !== m_en[0] || band !== m_band[3:0] || bias !== m_bias[2:0]) begin
      failures++;
      if (failures < 20)
        $display("FAIL at %0t (%s): en %b band %0d bias %0d, model en %0d band %0d bias %0d",
                 $time, where, en, band, bias, m_en, m_band, m_bias);
    end
  endtask

  // ---- pin drivers --------------------------------------------------------------------------
  // One bit, TCK + 1 ns long: sdi is valid only from 10 ns before to 10 ns after the rising
  // sclk edge and X elsewhere, so a register that samples at any other moment takes in an X.
  // The outputs are checked 1 ns after each sclk edge.
  task automatic send_bit(input bit b);
    sdi = 1'bx;
    #(TCK / 2 - 10);
    sdi = b;
    #10 sclk = 1;
    #1 check("after rising sclk, shifting");
    #9 sdi = 1'bx;
    #(TCK / 2 - 10);
    sclk = 0;
    #1 check("after falling sclk, shifting");
  endtask

  // Bits from a number, most significant first.
  task automatic send_bits(input int value, input int n);
    for (int i = n - 1; i >= 0; i--) send_bit((value >> i) & 1);
  endtask

  // The load strobe: half a period after the last rising sclk edge (the bit task ends at the
  // falling edge), one period high, then half a period before the next frame.
  task automatic strobe();
    #(TCK / 2 - 2);
    check("before rising sle");
    #1 sle = 1;
    #1 check("after rising sle");
    #(TCK - 1);
    sle = 0;
    #1 check("after falling sle");
    #(TCK / 2 - 1);
  endtask

  // A whole frame as fields, in the frame's order: en, band[3:0], bias[2:0], MSB first.
  task automatic send_frame(input int f_en, input int f_band, input int f_bias);
    send_bits(f_en, 1);
    send_bits(f_band, 4);
    send_bits(f_bias, 3);
    strobe();
    frames++;
    // The model is the judge, but for a plain eight-bit frame it must also agree with the fields
    // sent: a slip in the model itself shows here.
    if (m_en != f_en || m_band != f_band || m_bias != f_bias) begin
      failures++;
      $display("FAIL at %0t: model took en %0d band %0d bias %0d for a frame of %0d %0d %0d",
               $time, m_en, m_band, m_bias, f_en, f_band, f_bias);
    end
  endtask

  // Reset pulse with every clock idle; the outputs must go to the reset frame at once.
  task automatic pulse_reset(input real width);
    rst_n = 0;
    armed = 1;
    #1 check("1 ns into reset");
    #(width - 1);
    check("end of reset");
    rst_n = 1;
    #1 check("right after reset released");
    #(TCK);
    check("one period after reset released");
  endtask

  // ---- stimulus -----------------------------------------------------------------------------
  int seed = 32'h7171_2441;  // fixed seed: every run draws the same frames
  int r_en, r_band, r_bias, kind, n;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    sclk  = 0;
    sdi   = 0;
    sle   = 0;
    rst_n = 1;
    model_reset();
    #20;

    // Directed: reset, then the outputs before any frame, then a load with no bits shifted
    // (the reset frame again).
    pulse_reset(100);
    strobe();
    check("load with nothing shifted after reset");

    // Directed: extremes, each field alone, walking ones over the whole frame.
    send_frame(1, 15, 7);
    send_frame(0, 0, 0);
    send_frame(1, 0, 0);
    send_frame(0, 15, 0);
    send_frame(0, 0, 7);
    for (int i = 0; i < 8; i++) send_frame((128 >> i) / 128 % 2, ((128 >> i) / 8) % 16, (128 >> i) % 8);
    send_frame(0, 8, 4);  // the reset frame as a written frame
    send_frame(1, 5, 2);
    send_frame(1, 10, 5);  // alternating bits

    // Directed: a frame with three extra bits ahead of it (the last eight count).
    send_bits(3'b101, 3);
    send_frame(1, 3, 6);

    // Directed: outputs held while a frame shifts with sle held high, until the next rising edge.
    send_frame(1, 12, 1);
    sle = 1;
    #1 check("sle held high");
    send_bits(8'b0_0110_011, 8);
    check("sle held high after eight bits");
    sle = 0;
    #(TCK / 2);
    strobe();
    check("load after sle was held high");

    // Directed: a short frame (five bits): the register shifts them in behind the older bits.
    send_bits(5'b11001, 5);
    strobe();

    // Directed: reset in the middle of a frame, then a load with nothing more shifted.
    send_frame(1, 13, 3);
    send_bits(4'b1111, 4);
    pulse_reset(30);
    strobe();
    check("load after a reset mid-frame");

    // Random frames: mostly plain, some with leading extra bits, some short, some reset pulses.
    for (int k = 0; k < N_RANDOM; k++) begin
      r_en   = $unsigned($random(seed)) % 2;
      r_band = $unsigned($random(seed)) % 16;
      r_bias = $unsigned($random(seed)) % 8;
      kind   = $unsigned($random(seed)) % 16;
      if (kind == 0) begin
        n = 1 + $unsigned($random(seed)) % 4;
        send_bits($random(seed), n);
        send_frame(r_en, r_band, r_bias);
      end else if (kind == 1) begin
        n = 1 + $unsigned($random(seed)) % 7;
        send_bits($random(seed), n);
        strobe();
      end else if (kind == 2) begin
        pulse_reset(5 + $unsigned($random(seed)) % 60);
      end else begin
        send_frame(r_en, r_band, r_bias);
      end
    end

    $display("logic bench: %0d checks, %0d frames, seed 0x71712441", checks, frames);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
