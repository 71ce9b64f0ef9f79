* two-spot inputs: in frame k row k mod 8 is at vbright, its neighbour k+1 just below, the rest dark
Vsrc0 src0 0 PWL(0 {vbright} 1.004u {vbright} 1.005u {vdark} 2.004u {vdark} 2.005u {vdark} 3.004u {vdark} 3.005u {vdark} 4.004u {vdark} 4.005u {vdark} 5.004u {vdark} 5.005u {vdark} 6.004u {vdark} 6.005u {vdark} 7.004u {vdark} 7.005u {vbright-split} 8.004u {vbright-split} 8.005u {vbright})
Vsrc1 src1 0 PWL(0 {vbright-split} 1.004u {vbright-split} 1.005u {vbright} 2.004u {vbright} 2.005u {vdark} 3.004u {vdark} 3.005u {vdark} 4.004u {vdark} 4.005u {vdark} 5.004u {vdark} 5.005u {vdark} 6.004u {vdark} 6.005u {vdark} 7.004u {vdark} 7.005u {vdark} 8.004u {vdark} 8.005u {vbright-split})
Vsrc2 src2 0 PWL(0 {vdark} 1.004u {vdark} 1.005u {vbright-split} 2.004u {vbright-split} 2.005u {vbright} 3.004u {vbright} 3.005u {vdark} 4.004u {vdark} 4.005u {vdark} 5.004u {vdark} 5.005u {vdark} 6.004u {vdark} 6.005u {vdark} 7.004u {vdark} 7.005u {vdark} 8.004u {vdark} 8.005u {vdark})
Vsrc3 src3 0 PWL(0 {vdark} 1.004u {vdark} 1.005u {vdark} 2.004u {vdark} 2.005u {vbright-split} 3.004u {vbright-split} 3.005u {vbright} 4.004u {vbright} 4.005u {vdark} 5.004u {vdark} 5.005u {vdark} 6.004u {vdark} 6.005u {vdark} 7.004u {vdark} 7.005u {vdark} 8.004u {vdark} 8.005u {vdark})
Vsrc4 src4 0 PWL(0 {vdark} 1.004u {vdark} 1.005u {vdark} 2.004u {vdark} 2.005u {vdark} 3.004u {vdark} 3.005u {vbright-split} 4.004u {vbright-split} 4.005u {vbright} 5.004u {vbright} 5.005u {vdark} 6.004u {vdark} 6.005u {vdark} 7.004u {vdark} 7.005u {vdark} 8.004u {vdark} 8.005u {vdark})
Vsrc5 src5 0 PWL(0 {vdark} 1.004u {vdark} 1.005u {vdark} 2.004u {vdark} 2.005u {vdark} 3.004u {vdark} 3.005u {vdark} 4.004u {vdark} 4.005u {vbright-split} 5.004u {vbright-split} 5.005u {vbright} 6.004u {vbright} 6.005u {vdark} 7.004u {vdark} 7.005u {vdark} 8.004u {vdark} 8.005u {vdark})
Vsrc6 src6 0 PWL(0 {vdark} 1.004u {vdark} 1.005u {vdark} 2.004u {vdark} 2.005u {vdark} 3.004u {vdark} 3.005u {vdark} 4.004u {vdark} 4.005u {vdark} 5.004u {vdark} 5.005u {vbright-split} 6.004u {vbright-split} 6.005u {vbright} 7.004u {vbright} 7.005u {vdark} 8.004u {vdark} 8.005u {vdark})
Vsrc7 src7 0 PWL(0 {vdark} 1.004u {vdark} 1.005u {vdark} 2.004u {vdark} 2.005u {vdark} 3.004u {vdark} 3.005u {vdark} 4.004u {vdark} 4.005u {vdark} 5.004u {vdark} 5.005u {vdark} 6.004u {vdark} 6.005u {vbright-split} 7.004u {vbright-split} 7.005u {vbright} 8.004u {vbright} 8.005u {vdark})
