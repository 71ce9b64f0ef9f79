* staircase inputs: frame k makes row k mod 8 the highest, the rest stepping down 10 mV below it
Vsrc0 src0 0 PWL(0 {vlow+0.07} 1.004u {vlow+0.07} 1.005u {vlow+0.06} 2.004u {vlow+0.06} 2.005u {vlow+0.05} 3.004u {vlow+0.05} 3.005u {vlow+0.04} 4.004u {vlow+0.04} 4.005u {vlow+0.03} 5.004u {vlow+0.03} 5.005u {vlow+0.02} 6.004u {vlow+0.02} 6.005u {vlow+0.01} 7.004u {vlow+0.01} 7.005u {vlow+0.00} 8.004u {vlow+0.00} 8.005u {vlow+0.07})
Vsrc1 src1 0 PWL(0 {vlow+0.00} 1.004u {vlow+0.00} 1.005u {vlow+0.07} 2.004u {vlow+0.07} 2.005u {vlow+0.06} 3.004u {vlow+0.06} 3.005u {vlow+0.05} 4.004u {vlow+0.05} 4.005u {vlow+0.04} 5.004u {vlow+0.04} 5.005u {vlow+0.03} 6.004u {vlow+0.03} 6.005u {vlow+0.02} 7.004u {vlow+0.02} 7.005u {vlow+0.01} 8.004u {vlow+0.01} 8.005u {vlow+0.00})
Vsrc2 src2 0 PWL(0 {vlow+0.01} 1.004u {vlow+0.01} 1.005u {vlow+0.00} 2.004u {vlow+0.00} 2.005u {vlow+0.07} 3.004u {vlow+0.07} 3.005u {vlow+0.06} 4.004u {vlow+0.06} 4.005u {vlow+0.05} 5.004u {vlow+0.05} 5.005u {vlow+0.04} 6.004u {vlow+0.04} 6.005u {vlow+0.03} 7.004u {vlow+0.03} 7.005u {vlow+0.02} 8.004u {vlow+0.02} 8.005u {vlow+0.01})
Vsrc3 src3 0 PWL(0 {vlow+0.02} 1.004u {vlow+0.02} 1.005u {vlow+0.01} 2.004u {vlow+0.01} 2.005u {vlow+0.00} 3.004u {vlow+0.00} 3.005u {vlow+0.07} 4.004u {vlow+0.07} 4.005u {vlow+0.06} 5.004u {vlow+0.06} 5.005u {vlow+0.05} 6.004u {vlow+0.05} 6.005u {vlow+0.04} 7.004u {vlow+0.04} 7.005u {vlow+0.03} 8.004u {vlow+0.03} 8.005u {vlow+0.02})
Vsrc4 src4 0 PWL(0 {vlow+0.03} 1.004u {vlow+0.03} 1.005u {vlow+0.02} 2.004u {vlow+0.02} 2.005u {vlow+0.01} 3.004u {vlow+0.01} 3.005u {vlow+0.00} 4.004u {vlow+0.00} 4.005u {vlow+0.07} 5.004u {vlow+0.07} 5.005u {vlow+0.06} 6.004u {vlow+0.06} 6.005u {vlow+0.05} 7.004u {vlow+0.05} 7.005u {vlow+0.04} 8.004u {vlow+0.04} 8.005u {vlow+0.03})
Vsrc5 src5 0 PWL(0 {vlow+0.04} 1.004u {vlow+0.04} 1.005u {vlow+0.03} 2.004u {vlow+0.03} 2.005u {vlow+0.02} 3.004u {vlow+0.02} 3.005u {vlow+0.01} 4.004u {vlow+0.01} 4.005u {vlow+0.00} 5.004u {vlow+0.00} 5.005u {vlow+0.07} 6.004u {vlow+0.07} 6.005u {vlow+0.06} 7.004u {vlow+0.06} 7.005u {vlow+0.05} 8.004u {vlow+0.05} 8.005u {vlow+0.04})
Vsrc6 src6 0 PWL(0 {vlow+0.05} 1.004u {vlow+0.05} 1.005u {vlow+0.04} 2.004u {vlow+0.04} 2.005u {vlow+0.03} 3.004u {vlow+0.03} 3.005u {vlow+0.02} 4.004u {vlow+0.02} 4.005u {vlow+0.01} 5.004u {vlow+0.01} 5.005u {vlow+0.00} 6.004u {vlow+0.00} 6.005u {vlow+0.07} 7.004u {vlow+0.07} 7.005u {vlow+0.06} 8.004u {vlow+0.06} 8.005u {vlow+0.05})
Vsrc7 src7 0 PWL(0 {vlow+0.06} 1.004u {vlow+0.06} 1.005u {vlow+0.05} 2.004u {vlow+0.05} 2.005u {vlow+0.04} 3.004u {vlow+0.04} 3.005u {vlow+0.03} 4.004u {vlow+0.03} 4.005u {vlow+0.02} 5.004u {vlow+0.02} 5.005u {vlow+0.01} 6.004u {vlow+0.01} 6.005u {vlow+0.00} 7.004u {vlow+0.00} 7.005u {vlow+0.07} 8.004u {vlow+0.07} 8.005u {vlow+0.06})
