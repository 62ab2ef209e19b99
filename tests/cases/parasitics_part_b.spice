* Second part of the sum case: Y and S, with Y 8.1 fF to ground (6.1 fF
* to node 0 and 2.0 fF to S), inside its budget alone; summed with the
* first part Y is 20.1 fF, 0.1 fF past its budget.
.subckt part_b Y S VDD VSS
C1 Y 0 6.1f
C2 Y S 2.0f
C3 S VSS 20.0f
.ends part_b
