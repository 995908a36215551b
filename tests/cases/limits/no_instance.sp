* no instance of the cell

VG g 0 1.0
R1 g 0 1k
.tran 1u 10u
.end
