tarc_cc_dyn4: droop of the precharged carry nodes over 100 ns of evaluation with no discharge path

* Ports: C1 C2 C3 CO P0 P1 P2 P3 G0 G1 G2 G3 CI ADD VDD VSS.
* Every input low: each node is left to its keeper and its own leakage.
xquiet c1_q c2_q c3_q co_q 0 0 0 0 0 0 0 0 0 add vdd 0 tarc_cc_dyn4
* Every P high, G and CI low: the pass devices join the nodes into one, still with no path down.
xjoined c1_j c2_j c3_j co_j vdd vdd vdd vdd 0 0 0 0 0 add vdd 0 tarc_cc_dyn4

* precharge for 2 ns, then 100 ns of evaluation
vadd add 0 pwl(0 0 2n 0 2.1n {vdd})
vvdd vdd 0 {vdd}

.control
tran 0.1n 102.5n 0 0.1n
let worst = 0
foreach name xquiet.n0 xquiet.n1 xquiet.n2 xquiet.n3 xquiet.n4 xjoined.n0 xjoined.n1 xjoined.n2 xjoined.n3 xjoined.n4
  meas tran start find v($name) at=2.5n
  meas tran least min v($name) from=2.5n to=102.5n
  let droop = (start - least) / v(vdd)[0] * 100
  if droop > worst
    let worst = droop
  end
end
echo "hold_droop_pct = $&worst"
quit
.endc
.end
