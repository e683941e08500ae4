/* Gate netlist of the cut-down vs_seq in seq_netlist.spice */

module vs_seq(PH1, PD, PD_SYNC, OTARST, READY);
  input PH1;
  wire PH1;
  input PD;
  wire PD;
  output PD_SYNC;
  wire PD_SYNC;
  output OTARST;
  wire OTARST;
  output READY;
  wire READY;
  wire _01_;
  wire _09_;
  wire sync_first;
  // Inverters
  sky130_fd_sc_hd__clkinv_1 _10_ (
    .A(READY),
    .Y(OTARST)
  );
  sky130_fd_sc_hd__clkinv_1 _12_ (
    .A(PD),
    .Y(_01_)
  );
  sky130_fd_sc_hd__dfstp_1 _25_ (
    .CLK(PH1),
    .D(sync_first),
    .Q(PD_SYNC),
    .SET_B(_01_)
  );
  sky130_fd_sc_hd__dfstp_1 _26_ (
    .CLK(PH1),
    .D(_09_),
    .Q(sync_first),
    .SET_B(_01_)
  );
  sky130_fd_sc_hd__conb_1 _27_ (
    .LO(_09_)
  );
endmodule
