// Assert reset and power-down just after time zero, so that the clears see an edge, then release
// rst_n at reset_release and pd at pd_release (ns), both variables of the testbench that includes this.
initial begin
    #0.001;
    rst_n = 1'b0;
    pd = 1'b1;
    #(reset_release - 0.001) rst_n = 1'b1;
    #(pd_release - reset_release) pd = 1'b0;
end
