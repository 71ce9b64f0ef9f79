* lead inputs: in frame k row k mod 8 leads seven inputs at vcm by lead
Vsrc0 src0 0 PWL(0 {vcm+lead} 1.004u {vcm+lead} 1.005u {vcm} 2.004u {vcm} 2.005u {vcm} 3.004u {vcm} 3.005u {vcm} 4.004u {vcm} 4.005u {vcm} 5.004u {vcm} 5.005u {vcm} 6.004u {vcm} 6.005u {vcm} 7.004u {vcm} 7.005u {vcm} 8.004u {vcm} 8.005u {vcm+lead})
Vsrc1 src1 0 PWL(0 {vcm} 1.004u {vcm} 1.005u {vcm+lead} 2.004u {vcm+lead} 2.005u {vcm} 3.004u {vcm} 3.005u {vcm} 4.004u {vcm} 4.005u {vcm} 5.004u {vcm} 5.005u {vcm} 6.004u {vcm} 6.005u {vcm} 7.004u {vcm} 7.005u {vcm} 8.004u {vcm} 8.005u {vcm})
Vsrc2 src2 0 PWL(0 {vcm} 1.004u {vcm} 1.005u {vcm} 2.004u {vcm} 2.005u {vcm+lead} 3.004u {vcm+lead} 3.005u {vcm} 4.004u {vcm} 4.005u {vcm} 5.004u {vcm} 5.005u {vcm} 6.004u {vcm} 6.005u {vcm} 7.004u {vcm} 7.005u {vcm} 8.004u {vcm} 8.005u {vcm})
Vsrc3 src3 0 PWL(0 {vcm} 1.004u {vcm} 1.005u {vcm} 2.004u {vcm} 2.005u {vcm} 3.004u {vcm} 3.005u {vcm+lead} 4.004u {vcm+lead} 4.005u {vcm} 5.004u {vcm} 5.005u {vcm} 6.004u {vcm} 6.005u {vcm} 7.004u {vcm} 7.005u {vcm} 8.004u {vcm} 8.005u {vcm})
Vsrc4 src4 0 PWL(0 {vcm} 1.004u {vcm} 1.005u {vcm} 2.004u {vcm} 2.005u {vcm} 3.004u {vcm} 3.005u {vcm} 4.004u {vcm} 4.005u {vcm+lead} 5.004u {vcm+lead} 5.005u {vcm} 6.004u {vcm} 6.005u {vcm} 7.004u {vcm} 7.005u {vcm} 8.004u {vcm} 8.005u {vcm})
Vsrc5 src5 0 PWL(0 {vcm} 1.004u {vcm} 1.005u {vcm} 2.004u {vcm} 2.005u {vcm} 3.004u {vcm} 3.005u {vcm} 4.004u {vcm} 4.005u {vcm} 5.004u {vcm} 5.005u {vcm+lead} 6.004u {vcm+lead} 6.005u {vcm} 7.004u {vcm} 7.005u {vcm} 8.004u {vcm} 8.005u {vcm})
Vsrc6 src6 0 PWL(0 {vcm} 1.004u {vcm} 1.005u {vcm} 2.004u {vcm} 2.005u {vcm} 3.004u {vcm} 3.005u {vcm} 4.004u {vcm} 4.005u {vcm} 5.004u {vcm} 5.005u {vcm} 6.004u {vcm} 6.005u {vcm+lead} 7.004u {vcm+lead} 7.005u {vcm} 8.004u {vcm} 8.005u {vcm})
Vsrc7 src7 0 PWL(0 {vcm} 1.004u {vcm} 1.005u {vcm} 2.004u {vcm} 2.005u {vcm} 3.004u {vcm} 3.005u {vcm} 4.004u {vcm} 4.005u {vcm} 5.004u {vcm} 5.005u {vcm} 6.004u {vcm} 6.005u {vcm} 7.004u {vcm} 7.005u {vcm+lead} 8.004u {vcm+lead} 8.005u {vcm})
