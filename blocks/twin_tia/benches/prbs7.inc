* PRBS7 photocurrent bits, written by python3 -m wood.benches.prbs
* x^7 + x^6 + 1, seed 1111111, 127 bits at 500 Mb/s, edges 0.05 UI, 1 V for a 1 bit
* bits 0000001000001100001010001111001000101100111010100111110100001110001001001101101011011110110001101001011101110011001010101111111
vbits bits 0 pwl(
+ 0 1 1e-10 0 1.2e-08 0 1.21e-08 1 1.4e-08 1 1.41e-08 0
+ 2.4e-08 0 2.41e-08 1 2.8e-08 1 2.81e-08 0 3.6e-08 0 3.61e-08 1
+ 3.8e-08 1 3.81e-08 0 4e-08 0 4.01e-08 1 4.2e-08 1 4.21e-08 0
+ 4.8e-08 0 4.81e-08 1 5.6e-08 1 5.61e-08 0 6e-08 0 6.01e-08 1
+ 6.2e-08 1 6.21e-08 0 6.8e-08 0 6.81e-08 1 7e-08 1 7.01e-08 0
+ 7.2e-08 0 7.21e-08 1 7.6e-08 1 7.61e-08 0 8e-08 0 8.01e-08 1
+ 8.6e-08 1 8.61e-08 0 8.8e-08 0 8.81e-08 1 9e-08 1 9.01e-08 0
+ 9.2e-08 0 9.21e-08 1 9.4e-08 1 9.41e-08 0 9.8e-08 0 9.81e-08 1
+ 1.08e-07 1 1.081e-07 0 1.1e-07 0 1.101e-07 1 1.12e-07 1 1.121e-07 0
+ 1.2e-07 0 1.201e-07 1 1.26e-07 1 1.261e-07 0 1.32e-07 0 1.321e-07 1
+ 1.34e-07 1 1.341e-07 0 1.38e-07 0 1.381e-07 1 1.4e-07 1 1.401e-07 0
+ 1.44e-07 0 1.441e-07 1 1.48e-07 1 1.481e-07 0 1.5e-07 0 1.501e-07 1
+ 1.54e-07 1 1.541e-07 0 1.56e-07 0 1.561e-07 1 1.58e-07 1 1.581e-07 0
+ 1.6e-07 0 1.601e-07 1 1.64e-07 1 1.641e-07 0 1.66e-07 0 1.661e-07 1
+ 1.74e-07 1 1.741e-07 0 1.76e-07 0 1.761e-07 1 1.8e-07 1 1.801e-07 0
+ 1.86e-07 0 1.861e-07 1 1.9e-07 1 1.901e-07 0 1.92e-07 0 1.921e-07 1
+ 1.94e-07 1 1.941e-07 0 1.98e-07 0 1.981e-07 1 2e-07 1 2.001e-07 0
+ 2.02e-07 0 2.021e-07 1 2.08e-07 1 2.081e-07 0 2.1e-07 0 2.101e-07 1
+ 2.16e-07 1 2.161e-07 0 2.2e-07 0 2.201e-07 1 2.24e-07 1 2.241e-07 0
+ 2.28e-07 0 2.281e-07 1 2.3e-07 1 2.301e-07 0 2.32e-07 0 2.321e-07 1
+ 2.34e-07 1 2.341e-07 0 2.36e-07 0 2.361e-07 1 2.38e-07 1 2.381e-07 0
+ 2.4e-07 0 2.401e-07 1 2.54e-07 1
+ ) r=0
