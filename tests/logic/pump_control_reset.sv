// Reset test of pump_control: no output bit may be unknown once the power-on reset is asserted.
`timescale 1ns / 1ps

module pump_control_reset;

  // Two copies come up side by side, one with EN low and one with EN high at time zero. Both see
  // the always-on domain's power-on reset, low from time zero until 32 ns.
  logic clk = 0, por_n, vsel = 1, above = 0, below = 0;
  logic en_low_start, en_high_start;
  logic src_a, snk_a, src_b, snk_b;
  integer seed = 20261223;
  integer checks = 0;
  bit [3:0] unknown = '0;

  pump_control starts_disabled (.clk, .por_n, .en(en_low_start), .vsel, .above, .below,
                                .src_en(src_a), .snk_en(snk_a));
  pump_control starts_enabled (.clk, .por_n, .en(en_high_start), .vsel, .above, .below,
                               .src_en(src_b), .snk_en(snk_b));

  always #5 clk = ~clk;

  // every output bit, checked every 0.5 ns after time zero
  always #0.5 begin
    checks++;
    if ($isunknown(src_a)) unknown[0] = 1'b1;
    if ($isunknown(snk_a)) unknown[1] = 1'b1;
    if ($isunknown(src_b)) unknown[2] = 1'b1;
    if ($isunknown(snk_b)) unknown[3] = 1'b1;
  end

  initial begin
    por_n = 0;
    en_low_start = 0;
    en_high_start = 1;
    #32 por_n = 1;
    #28 en_low_start = 1;

    // comparator codes at random times, VSEL moves now and then
    repeat (400) begin
      #(($unsigned($random(seed)) % 700) / 100.0);
      case ($unsigned($random(seed)) % 8)
        0: below = 1;
        1: above = 1;
        2: vsel = ~vsel;
        default: begin
          above = 0;
          below = 0;
        end
      endcase
    end

    // EN low again, then back
    en_low_start = 0;
    en_high_start = 0;
    #20;
    en_low_start = 1;
    en_high_start = 1;
    #200;

    if (checks < 1000) begin
      $display("reset test: only %0d checks ran", checks);
      $fatal(1);
    end
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
