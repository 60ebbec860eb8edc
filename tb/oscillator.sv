// Behavioural CLK of redramp, each TRIM code at a frequency that the bench sets
`timescale 1ns / 1ps

module oscillator (
  input  logic [2:0] trim,
  output logic       clk
);

  real frequency_hz [0:7];

  task automatic set_frequency(input int code, input real hz);
    frequency_hz[code] = hz;
  endtask

  initial begin
    for (int code = 0; code < 8; code++)
      frequency_hz[code] = 2.00e6;
    clk = 1'b0;

    // A new code takes effect at the next half period, which is well inside the settling window.
    forever begin
      if ($isunknown(trim)) begin
        clk = 1'b0;
        @(trim);
      end else begin
        #(0.5e9 / frequency_hz[trim]);
        clk = !clk;
      end
    end
  end

endmodule
