* PA BRANCH OF THE BANK
* The bank with its enables held high, on the chain's rails and reference, so that the PA stage
* runs at its own branch's current at each corner, which the PA tail copies 140 to 4 as in the
* chain. The branches share only the bank's gate lines, so the other three run into vss, and
* their loads don't move the PA branch.
.include rails.sp

Ren1 en_bias vdd12 1k
Ren2 en_dbl vdd12 1k
Ren3 en_pa vdd12 1k

Xbias iref en_bias en_dbl en_pa vdd_bias vdd12 0 ib_buf ib_d40 ib_d80 ib_pa bias
Vsink_buf ib_buf 0 0
Vsink_d40 ib_d40 0 0
Vsink_d80 ib_d80 0 0
