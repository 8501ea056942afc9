// titlo_ctrl: the 3-wire serial control register of Titlo (en, band code, bias code).
//
// Frame (second review of the plan, case 4): eight bits, en, then band[3:0], then bias[2:0],
// each field MSB first. sdi is sampled on the rising sclk edge; all outputs take the frame
// together on the rising sle edge and hold it while the next frame shifts in. If more than
// eight bits are shifted before sle, the last eight count.
//
// rst_n is asynchronous and active low: the outputs go at once to en 0 (oscillator off),
// band 8 and bias 4 (mid codes, where the untrimmed core lands in band at tt), with no clock
// running. The shift register resets to the same frame, so an sle pulse with no bits shifted
// after reset loads known values rather than whatever the flops woke up with.
//
// Two clocks: sclk for the shift register, sle for the output register. The tester raises sle
// after the last rising sclk edge of a frame (flow/titlo_ctrl.sdc times that crossing as half an
// sclk period). Only sle's rising edge and reset change the outputs, so sle left high while a
// frame shifts changes nothing either.
module titlo_ctrl (
    input  logic       sclk,   // serial clock from the tester
    input  logic       sdi,    // serial data, sampled on the rising sclk edge
    input  logic       sle,    // load enable: rising edge copies the frame to the outputs
    input  logic       rst_n,  // asynchronous reset, active low
    output logic       en,     // oscillator enable
    output logic [3:0] band,   // capacitor bank code (titlo_bank b3..b0)
    output logic [2:0] bias    // tail DAC code (titlo_tail t2..t0)
);

  // The reset frame: en 0, band 8, bias 4.
  localparam logic [7:0] RESET_FRAME = {1'b0, 4'd8, 3'd4};

  // shift[7] is the first bit of a frame (en), shift[0] the last (bias[0]).
  logic [7:0] shift;

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) shift <= RESET_FRAME;
    else        shift <= {shift[6:0], sdi};
  end

  // One register for all eight outputs, so that en, band and bias change on the same edge and
  // the core never sees half a frame.
  always_ff @(posedge sle or negedge rst_n) begin
    if (!rst_n) {en, band, bias} <= RESET_FRAME;
    else        {en, band, bias} <= shift;
  end

endmodule
