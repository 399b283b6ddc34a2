// Placeholder table, not generated: codes for Icp x |Kvco| / N = 510 uA MHz/V with Icp = 10 uA + 5 uA x code, from the example parameters (tests/cases/params_example.json) at the band's lock voltage, clamped to the window
// Icp code of each band (row) and level (column), level 0 at N = 8 to level 7 at N = 15
localparam logic [3:0] PUMP_DEFAULT [0:7][0:7] = '{
  '{4'd0, 4'd0, 4'd1, 4'd1, 4'd2, 4'd2, 4'd2, 4'd2},
  '{4'd1, 4'd0, 4'd0, 4'd0, 4'd2, 4'd2, 4'd2, 4'd3},
  '{4'd1, 4'd1, 4'd2, 4'd1, 4'd1, 4'd1, 4'd1, 4'd3},
  '{4'd1, 4'd1, 4'd2, 4'd2, 4'd2, 4'd2, 4'd1, 4'd1},
  '{4'd1, 4'd1, 4'd2, 4'd2, 4'd2, 4'd3, 4'd3, 4'd2},
  '{4'd1, 4'd1, 4'd2, 4'd2, 4'd2, 4'd3, 4'd3, 4'd4},
  '{4'd1, 4'd1, 4'd2, 4'd2, 4'd3, 4'd3, 4'd3, 4'd4},
  '{4'd1, 4'd1, 4'd2, 4'd2, 4'd3, 4'd3, 4'd3, 4'd4}
};
