// Enable release and RNG synchronisers for the ledrail pump.
module ledrail_ctrl (
  input  logic clk,
  input  logic en,   // asynchronous clear, active low
  input  logic rng,
  output logic run0,
  output logic run1
);

  // Clocks that run0 is held low after EN rises, so that the discharge paths
  // have returned the rails to rest before the soft start ramps again
  localparam int REST_BITS = 3;

  logic run0_meta;
  logic run1_meta;
  logic [REST_BITS-1:0] rest_count;

  // ENABLE RELEASE
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      run0_meta  <= 1'b0;
      rest_count <= '0;
      run0       <= 1'b0;
    end else begin
      run0_meta <= 1'b1;
      if (run0_meta && !(&rest_count))
        rest_count <= rest_count + 1'b1;
      run0 <= &rest_count;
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
