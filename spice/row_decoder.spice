* ------------------------------------------------------------------------
* row_decoder.spice    Four-to-sixteen word-line decoder
* ------------------------------------------------------------------------

.subckt row_decoder a0 a1 a2 a3 wp
+ dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7
+ dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 vvdd vss

* address inversion
xinva0   a0n     a0                      vvdd  vss  sg13g2_inv_1
xinva1   a1n     a1                      vvdd  vss  sg13g2_inv_1
xinva2   a2n     a2                      vvdd  vss  sg13g2_inv_1
xinva3   a3n     a3                      vvdd  vss  sg13g2_inv_1

* low predecode from a1 a0
xnlo0    lo0n    a0n     a1n             vvdd  vss  sg13g2_nand2_1
xilo0    lo0     lo0n                    vvdd  vss  sg13g2_inv_2
xnlo1    lo1n    a0      a1n             vvdd  vss  sg13g2_nand2_1
xilo1    lo1     lo1n                    vvdd  vss  sg13g2_inv_2
xnlo2    lo2n    a0n     a1              vvdd  vss  sg13g2_nand2_1
xilo2    lo2     lo2n                    vvdd  vss  sg13g2_inv_2
xnlo3    lo3n    a0      a1              vvdd  vss  sg13g2_nand2_1
xilo3    lo3     lo3n                    vvdd  vss  sg13g2_inv_2

* high predecode from a3 a2 with wp next to the output
xnhi0    hi0n    wp      a2n     a3n     vvdd  vss  sg13g2_nand3_1
xihi0    hi0     hi0n                    vvdd  vss  sg13g2_inv_2
xnhi1    hi1n    wp      a2      a3n     vvdd  vss  sg13g2_nand3_1
xihi1    hi1     hi1n                    vvdd  vss  sg13g2_inv_2
xnhi2    hi2n    wp      a2n     a3      vvdd  vss  sg13g2_nand3_1
xihi2    hi2     hi2n                    vvdd  vss  sg13g2_inv_2
xnhi3    hi3n    wp      a2      a3      vvdd  vss  sg13g2_nand3_1
xihi3    hi3     hi3n                    vvdd  vss  sg13g2_inv_2

* row gates, high predecode next to the output
xnd0     dec0n   hi0     lo0             vvdd  vss  sg13g2_nand2_1
xid0     dec0    dec0n                   vvdd  vss  sg13g2_inv_1
xnd1     dec1n   hi0     lo1             vvdd  vss  sg13g2_nand2_1
xid1     dec1    dec1n                   vvdd  vss  sg13g2_inv_1
xnd2     dec2n   hi0     lo2             vvdd  vss  sg13g2_nand2_1
xid2     dec2    dec2n                   vvdd  vss  sg13g2_inv_1
xnd3     dec3n   hi0     lo3             vvdd  vss  sg13g2_nand2_1
xid3     dec3    dec3n                   vvdd  vss  sg13g2_inv_1
xnd4     dec4n   hi1     lo0             vvdd  vss  sg13g2_nand2_1
xid4     dec4    dec4n                   vvdd  vss  sg13g2_inv_1
xnd5     dec5n   hi1     lo1             vvdd  vss  sg13g2_nand2_1
xid5     dec5    dec5n                   vvdd  vss  sg13g2_inv_1
xnd6     dec6n   hi1     lo2             vvdd  vss  sg13g2_nand2_1
xid6     dec6    dec6n                   vvdd  vss  sg13g2_inv_1
xnd7     dec7n   hi1     lo3             vvdd  vss  sg13g2_nand2_1
xid7     dec7    dec7n                   vvdd  vss  sg13g2_inv_1
xnd8     dec8n   hi2     lo0             vvdd  vss  sg13g2_nand2_1
xid8     dec8    dec8n                   vvdd  vss  sg13g2_inv_1
xnd9     dec9n   hi2     lo1             vvdd  vss  sg13g2_nand2_1
xid9     dec9    dec9n                   vvdd  vss  sg13g2_inv_1
xnd10    dec10n  hi2     lo2             vvdd  vss  sg13g2_nand2_1
xid10    dec10   dec10n                  vvdd  vss  sg13g2_inv_1
xnd11    dec11n  hi2     lo3             vvdd  vss  sg13g2_nand2_1
xid11    dec11   dec11n                  vvdd  vss  sg13g2_inv_1
xnd12    dec12n  hi3     lo0             vvdd  vss  sg13g2_nand2_1
xid12    dec12   dec12n                  vvdd  vss  sg13g2_inv_1
xnd13    dec13n  hi3     lo1             vvdd  vss  sg13g2_nand2_1
xid13    dec13   dec13n                  vvdd  vss  sg13g2_inv_1
xnd14    dec14n  hi3     lo2             vvdd  vss  sg13g2_nand2_1
xid14    dec14   dec14n                  vvdd  vss  sg13g2_inv_1
xnd15    dec15n  hi3     lo3             vvdd  vss  sg13g2_nand2_1
xid15    dec15   dec15n                  vvdd  vss  sg13g2_inv_1

.ends
