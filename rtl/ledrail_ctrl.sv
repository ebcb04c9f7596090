// Enable release and RNG synchronisers for the ledrail pump.
module ledrail_ctrl (
  input  logic clk,
  input  logic en,   // asynchronous clear, active low
  input  logic rng,
  output logic run0,
  output logic run1
);

  logic run0_meta;
  logic run1_meta;

  // ENABLE RELEASE
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      run0_meta <= 1'b0;
      run0      <= 1'b0;
    end else begin
      run0_meta <= 1'b1;
      run0      <= run0_meta;
    end
  end

  // RNG SYNCHRONISER
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      run1_meta <= 1'b0;
      run1      <= 1'b0;
    end else begin
      run1_meta <= rng;
      run1      <= run1_meta;
    end
  end

endmodule
