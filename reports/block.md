# Block `tspc_demo`: placed and routed by OpenROAD, signed off with the kit's decks

Source `blocks/tspc_demo/` (structural Verilog, SDC), flow `blocks/flow.tcl` (plain OpenROAD Tcl), `lib/rtspc.lef`, `lib/rtspc_*.lib`. Regenerate: `make block`.

| item | value |
|---|---|
| cells | 191 (58 logic of which 4 from CTS and 0 hold buffers, 16 rtspc_tap, 117 fill) |
| die / core | 49.56 x 53.16 um / 42.66 x 40.32 um (1720 um2) |
| cell area, utilisation | 1116 um2, 65% of the core (OpenROAD report_design_area, fill excluded) |
| routed wire length | 828 um (Metal1-Metal4 signal routing) |
| detailed-route violations | 0 |
| kit DRC (run_drc.py --no_density) | 0 errors  |
| kit LVS (run_lvs.py, deep mode) | PASS |
| LEF of the drawn cells equal to lib/rtspc.lef | yes |

## Cells used

| cell | count |
|---|---|
| rtspc_buf_1 | 12 |
| rtspc_buf_4 | 4 |
| rtspc_cbit_1 | 11 |
| rtspc_dff9_1 | 8 |
| rtspc_dff9n_1 | 8 |
| rtspc_div2_1 | 1 |
| rtspc_div2s_1 | 1 |
| rtspc_fill_1 | 12 |
| rtspc_fill_2 | 105 |
| rtspc_inv_1 | 1 |
| rtspc_inv_4 | 1 |
| rtspc_nand2_1 | 6 |
| rtspc_nor2_1 | 3 |
| rtspc_tap | 16 |
| rtspc_tiehi | 1 |
| rtspc_tielo | 1 |

## Timing (OpenSTA in OpenROAD, our Liberty, wire RC from the kit's tech LEF on placement estimates)

| corner | Liberty | WNS setup (ns) | TNS (ns) | WNS hold (ns) | unconstrained endpoints | unclocked registers |
|---|---|---|---|---|---|---|
| tt | rtspc_typ_1p20V_25C.lib | 2.327 | 0.000 | 0.049 | 0 | 0 |
| ss | rtspc_slow_1p08V_125C.lib | 0.851 | 0.000 | 0.073 | 0 | 0 |

Worst setup path at tt:

```
Startpoint: cnt7/Q (clock source 'cnt7')
Endpoint: flag (output port clocked by clk)
Path Group: clk
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                     0.000    0.000   clock cnt7 (rise edge)
                     1.786    1.786   clock source latency
   0.008    0.086    0.000    1.786 ^ cnt7/Q (rtspc_cbit_1)
   0.006    0.057    0.076    1.863 v g67/Y (rtspc_nand2_1)
   0.005    0.068    0.073    1.936 ^ g47/Y (rtspc_nor2_1)
   0.004    0.047    0.066    2.001 v gall/Y (rtspc_nand2_1)
   0.006    0.070    0.082    2.083 ^ gen/Y (rtspc_nor2_1)
   0.023    0.141    0.142    2.225 v gout/Y (rtspc_nand2_1)
   0.007    0.036    0.047    2.273 ^ fdrv/Y (rtspc_inv_4)
            0.036    0.000    2.273 ^ flag (out)
                              2.273   data arrival time

                     5.000    5.000   clock clk (rise edge)
                     0.000    5.000   clock network delay (propagated)
                     0.000    5.000   clock reconvergence pessimism
                    -0.400    4.600   output external delay
                              4.600   data required time
---------------------------------------------------------------------------
                              4.600   data required time
                             -2.273   data arrival time
---------------------------------------------------------------------------
                              2.327   slack (MET)


Startpoint: cnt0/Q (clock source 'cnt0')
Endpoint: count[0] (output port clocked by cnt0)
Path Group: cnt0
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                     5.000    5.000   clock cnt0 (fall edge)
                     0.435    5.435   clock source latency
   0.010    0.086    0.000    5.435 v cnt0/Q (rtspc_cbit_1)
   0.007    0.035    0.113    5.548 v cbuf0/X (rtspc_buf_1)
            0.035    0.000    5.548 v count[0] (out)
                              5.548   data arrival time

                    10.000   10.000   clock cnt0 (rise edge)
                     0.376   10.376   clock network delay (propagated)
                     0.000   10.376   clock reconvergence pessimism
                    -0.400    9.976   output external delay
                              9.976   data required time
---------------------------------------------------------------------------
                              9.976   data required time
                             -5.548   data arrival time
---------------------------------------------------------------------------
                              4.428   slack (MET)


Startpoint: cnt1/Q (clock source 'cnt1')
Endpoint: count[1] (output port clocked by cnt1)
Path Group: cnt1
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                    10.000   10.000   clock cnt1 (fall edge)
                     0.643   10.643   clock source latency
   0.011    0.087    0.000   10.643 v cnt1/Q (rtspc_cbit_1)
   0.006    0.033    0.112   10.755 v cbuf1/X (rtspc_buf_1)
            0.033    0.000   10.755 v count[1] (out)
                             10.755   data arrival time

                    20.000   20.000   clock cnt1 (rise edge)
                     0.584   20.584   clock network delay (propagated)
                     0.000   20.584   clock reconvergence pessimism
                    -0.400   20.184   output external delay
                             20.184   data required time
---------------------------------------------------------------------------
                             20.184   data required time
                            -10.755   data arrival time
---------------------------------------------------------------------------
                              9.429   slack (MET)


Startpoint: cnt2/Q (clock source 'cnt2')
Endpoint: count[2] (output port clocked by cnt2)
Path Group: cnt2
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                    20.000   20.000   clock cnt2 (fall edge)
                     0.844   20.844   clock source latency
   0.010    0.082    0.000   20.844 v cnt2/Q (rtspc_cbit_1)
   0.007    0.035    0.111   20.956 v cbuf2/X (rtspc_buf_1)
            0.035    0.000   20.956 v count[2] (out)
                             20.956   data arrival time

                    40.000   40.000   clock cnt2 (rise edge)
                     0.785   40.785   clock network delay (propagated)
                     0.000   40.785   clock reconvergence pessimism
                    -0.400   40.385   output external delay
                             40.385   data required time
---------------------------------------------------------------------------
                             40.385   data required time
                            -20.956   data arrival time
---------------------------------------------------------------------------
                             19.430   slack (MET)


Startpoint: cnt3/Q (clock source 'cnt3')
Endpoint: count[3] (output port clocked by cnt3)
Path Group: cnt3
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                    40.000   40.000   clock cnt3 (fall edge)
                     1.046   41.046   clock source latency
   0.010    0.082    0.000   41.046 v cnt3/Q (rtspc_cbit_1)
   0.007    0.036    0.112   41.158 v cbuf3/X (rtspc_buf_1)
            0.036    0.000   41.158 v count[3] (out)
                             41.158   data arrival time

                    80.000   80.000   clock cnt3 (rise edge)
                     0.986   80.986   clock network delay (propagated)
                     0.000   80.986   clock reconvergence pessimism
                    -0.400   80.586   output external delay
                             80.586   data required time
---------------------------------------------------------------------------
                             80.586   data required time
                            -41.158   data arrival time
---------------------------------------------------------------------------
                             39.428   slack (MET)


Startpoint: cnt4/Q (clock source 'cnt4')
Endpoint: count[4] (output port clocked by cnt4)
Path Group: cnt4
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                    80.000   80.000   clock cnt4 (fall edge)
                     1.250   81.250   clock source latency
   0.011    0.087    0.000   81.250 v cnt4/Q (rtspc_cbit_1)
   0.006    0.034    0.113   81.363 v cbuf4/X (rtspc_buf_1)
            0.034    0.000   81.363 v count[4] (out)
                             81.363   data arrival time

                   160.000  160.000   clock cnt4 (rise edge)
                     1.190  161.190   clock network delay (propagated)
                     0.000  161.190   clock reconvergence pessimism
                    -0.400  160.790   output external delay
                            160.790   data required time
---------------------------------------------------------------------------
                            160.790   data required time
                            -81.363   data arrival time
---------------------------------------------------------------------------
                             79.427   slack (MET)


Startpoint: cnt5/Q (clock source 'cnt5')
Endpoint: count[5] (output port clocked by cnt5)
Path Group: cnt5
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                   160.000  160.000   clock cnt5 (fall edge)
                     1.454  161.454   clock source latency
   0.010    0.086    0.000  161.454 v cnt5/Q (rtspc_cbit_1)
   0.006    0.033    0.111  161.565 v cbuf5/X (rtspc_buf_1)
            0.033    0.000  161.565 v count[5] (out)
                            161.565   data arrival time

                   320.000  320.000   clock cnt5 (rise edge)
                     1.395  321.395   clock network delay (propagated)
                     0.000  321.395   clock reconvergence pessimism
                    -0.400  320.995   output external delay
                            320.995   data required time
---------------------------------------------------------------------------
                            320.995   data required time
                           -161.565   data arrival time
---------------------------------------------------------------------------
                            159.430   slack (MET)


Startpoint: cnt6/Q (clock source 'cnt6')
Endpoint: count[6] (output port clocked by cnt6)
Path Group: cnt6
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                   320.000  320.000   clock cnt6 (fall edge)
                     1.659  321.659   clock source latency
   0.010    0.086    0.000  321.659 v cnt6/Q (rtspc_cbit_1)
   0.006    0.033    0.111  321.770 v cbuf6/X (rtspc_buf_1)
            0.033    0.000  321.770 v count[6] (out)
                            321.770   data arrival time

                   640.000  640.000   clock cnt6 (rise edge)
                     1.600  641.600   clock network delay (propagated)
                     0.000  641.600   clock reconvergence pessimism
                    -0.400  641.200   output external delay
                            641.200   data required time
---------------------------------------------------------------------------
                            641.200   data required time
                           -321.770   data arrival time
---------------------------------------------------------------------------
                            319.430   slack (MET)


Startpoint: cnt7/Q (clock source 'cnt7')
Endpoint: count[7] (output port clocked by cnt7)
Path Group: cnt7
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                   640.000  640.000   clock cnt7 (fall edge)
                     1.852  641.852   clock source latency
   0.008    0.073    0.000  641.852 v cnt7/Q (rtspc_cbit_1)
   0.006    0.034    0.106  641.959 v cbuf7/X (rtspc_buf_1)
            0.034    0.000  641.959 v count[7] (out)
                            641.959   data arrival time

                  1280.000 1280.000   clock cnt7 (rise edge)
                     1.786 1281.786   clock network delay (propagated)
                     0.000 1281.786   clock reconvergence pessimism
                    -0.400 1281.386   output external delay
                           1281.386   data required time
---------------------------------------------------------------------------
                           1281.386   data required time
                           -641.959   data arrival time
---------------------------------------------------------------------------
                            639.428   slack (MET)


Startpoint: div3/Q (clock source 'div3')
Endpoint: div16 (output port clocked by div3)
Path Group: div3
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                    40.000   40.000   clock div3 (fall edge)
                     0.810   40.810   clock source latency
   0.004    0.049    0.000   40.810 v div3/Q (rtspc_cbit_1)
   0.006    0.032    0.095   40.905 v divbuf/X (rtspc_buf_1)
            0.032    0.000   40.905 v div16 (out)
                             40.905   data arrival time

                    80.000   80.000   clock div3 (rise edge)
                     0.743   80.743   clock network delay (propagated)
                     0.000   80.743   clock reconvergence pessimism
                    -0.400   80.343   output external delay
                             80.343   data required time
---------------------------------------------------------------------------
                             80.343   data required time
                            -40.905   data arrival time
---------------------------------------------------------------------------
                             39.438   slack (MET)


Startpoint: pre/Q (clock source 'pre')
Endpoint: div2 (output port clocked by pre)
Path Group: pre
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                     5.000    5.000   clock pre (fall edge)
                     0.248    5.248   clock source latency
   0.003    0.046    0.000    5.248 v pre/Q (rtspc_div2_1)
   0.006    0.034    0.095    5.343 v prebuf/X (rtspc_buf_1)
            0.034    0.000    5.343 v div2 (out)
                              5.343   data arrival time

                    10.000   10.000   clock pre (rise edge)
                     0.276   10.276   clock network delay (propagated)
                     0.000   10.276   clock reconvergence pessimism
                    -0.400    9.876   output external delay
                              9.876   data required time
---------------------------------------------------------------------------
                              9.876   data required time
                             -5.343   data arrival time
---------------------------------------------------------------------------
                              4.533   slack (MET)
```

Worst setup path at ss:

```
Startpoint: cnt7/Q (clock source 'cnt7')
Endpoint: flag (output port clocked by clk)
Path Group: clk
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                     0.000    0.000   clock cnt7 (rise edge)
                     2.965    2.965   clock source latency
   0.008    0.132    0.000    2.965 ^ cnt7/Q (rtspc_cbit_1)
   0.005    0.091    0.125    3.091 v g67/Y (rtspc_nand2_1)
   0.005    0.099    0.116    3.207 ^ g47/Y (rtspc_nor2_1)
   0.004    0.072    0.107    3.314 v gall/Y (rtspc_nand2_1)
   0.006    0.103    0.129    3.443 ^ gen/Y (rtspc_nor2_1)
   0.022    0.225    0.226    3.669 v gout/Y (rtspc_nand2_1)
   0.007    0.057    0.080    3.749 ^ fdrv/Y (rtspc_inv_4)
            0.057    0.000    3.749 ^ flag (out)
                              3.749   data arrival time

                     5.000    5.000   clock clk (rise edge)
                     0.000    5.000   clock network delay (propagated)
                     0.000    5.000   clock reconvergence pessimism
                    -0.400    4.600   output external delay
                              4.600   data required time
---------------------------------------------------------------------------
                              4.600   data required time
                             -3.749   data arrival time
---------------------------------------------------------------------------
                              0.851   slack (MET)


Startpoint: cnt0/Q (clock source 'cnt0')
Endpoint: count[0] (output port clocked by cnt0)
Path Group: cnt0
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                     5.000    5.000   clock cnt0 (fall edge)
                     0.704    5.704   clock source latency
   0.010    0.140    0.000    5.704 v cnt0/Q (rtspc_cbit_1)
   0.007    0.056    0.184    5.887 v cbuf0/X (rtspc_buf_1)
            0.056    0.000    5.888 v count[0] (out)
                              5.888   data arrival time

                    10.000   10.000   clock cnt0 (rise edge)
                     0.608   10.608   clock network delay (propagated)
                     0.000   10.608   clock reconvergence pessimism
                    -0.400   10.208   output external delay
                             10.208   data required time
---------------------------------------------------------------------------
                             10.208   data required time
                             -5.888   data arrival time
---------------------------------------------------------------------------
                              4.321   slack (MET)


Startpoint: cnt1/Q (clock source 'cnt1')
Endpoint: count[1] (output port clocked by cnt1)
Path Group: cnt1
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                    10.000   10.000   clock cnt1 (fall edge)
                     1.049   11.049   clock source latency
   0.010    0.145    0.000   11.049 v cnt1/Q (rtspc_cbit_1)
   0.006    0.053    0.183   11.232 v cbuf1/X (rtspc_buf_1)
            0.053    0.000   11.232 v count[1] (out)
                             11.232   data arrival time

                    20.000   20.000   clock cnt1 (rise edge)
                     0.954   20.954   clock network delay (propagated)
                     0.000   20.954   clock reconvergence pessimism
                    -0.400   20.554   output external delay
                             20.554   data required time
---------------------------------------------------------------------------
                             20.554   data required time
                            -11.232   data arrival time
---------------------------------------------------------------------------
                              9.322   slack (MET)


Startpoint: cnt2/Q (clock source 'cnt2')
Endpoint: count[2] (output port clocked by cnt2)
Path Group: cnt2
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                    20.000   20.000   clock cnt2 (fall edge)
                     1.387   21.387   clock source latency
   0.009    0.133    0.000   21.387 v cnt2/Q (rtspc_cbit_1)
   0.007    0.056    0.181   21.568 v cbuf2/X (rtspc_buf_1)
            0.056    0.000   21.568 v count[2] (out)
                             21.568   data arrival time

                    40.000   40.000   clock cnt2 (rise edge)
                     1.292   41.292   clock network delay (propagated)
                     0.000   41.292   clock reconvergence pessimism
                    -0.400   40.892   output external delay
                             40.892   data required time
---------------------------------------------------------------------------
                             40.892   data required time
                            -21.568   data arrival time
---------------------------------------------------------------------------
                             19.324   slack (MET)


Startpoint: cnt3/Q (clock source 'cnt3')
Endpoint: count[3] (output port clocked by cnt3)
Path Group: cnt3
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                    40.000   40.000   clock cnt3 (fall edge)
                     1.722   41.722   clock source latency
   0.010    0.137    0.000   41.722 v cnt3/Q (rtspc_cbit_1)
   0.007    0.057    0.183   41.906 v cbuf3/X (rtspc_buf_1)
            0.057    0.000   41.906 v count[3] (out)
                             41.906   data arrival time

                    80.000   80.000   clock cnt3 (rise edge)
                     1.627   81.627   clock network delay (propagated)
                     0.000   81.627   clock reconvergence pessimism
                    -0.400   81.227   output external delay
                             81.227   data required time
---------------------------------------------------------------------------
                             81.227   data required time
                            -41.906   data arrival time
---------------------------------------------------------------------------
                             39.322   slack (MET)


Startpoint: cnt4/Q (clock source 'cnt4')
Endpoint: count[4] (output port clocked by cnt4)
Path Group: cnt4
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                    80.000   80.000   clock cnt4 (fall edge)
                     2.065   82.065   clock source latency
   0.010    0.143    0.000   82.065 v cnt4/Q (rtspc_cbit_1)
   0.006    0.055    0.184   82.249 v cbuf4/X (rtspc_buf_1)
            0.055    0.000   82.249 v count[4] (out)
                             82.249   data arrival time

                   160.000  160.000   clock cnt4 (rise edge)
                     1.971  161.971   clock network delay (propagated)
                     0.000  161.971   clock reconvergence pessimism
                    -0.400  161.571   output external delay
                            161.571   data required time
---------------------------------------------------------------------------
                            161.571   data required time
                            -82.249   data arrival time
---------------------------------------------------------------------------
                             79.321   slack (MET)


Startpoint: cnt5/Q (clock source 'cnt5')
Endpoint: count[5] (output port clocked by cnt5)
Path Group: cnt5
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                   160.000  160.000   clock cnt5 (fall edge)
                     2.409  162.409   clock source latency
   0.010    0.140    0.000  162.409 v cnt5/Q (rtspc_cbit_1)
   0.006    0.053    0.181  162.590 v cbuf5/X (rtspc_buf_1)
            0.053    0.000  162.590 v count[5] (out)
                            162.590   data arrival time

                   320.000  320.000   clock cnt5 (rise edge)
                     2.315  322.315   clock network delay (propagated)
                     0.000  322.315   clock reconvergence pessimism
                    -0.400  321.915   output external delay
                            321.915   data required time
---------------------------------------------------------------------------
                            321.915   data required time
                           -162.590   data arrival time
---------------------------------------------------------------------------
                            159.325   slack (MET)


Startpoint: cnt6/Q (clock source 'cnt6')
Endpoint: count[6] (output port clocked by cnt6)
Path Group: cnt6
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                   320.000  320.000   clock cnt6 (fall edge)
                     2.751  322.751   clock source latency
   0.010    0.140    0.000  322.751 v cnt6/Q (rtspc_cbit_1)
   0.006    0.053    0.181  322.932 v cbuf6/X (rtspc_buf_1)
            0.053    0.000  322.932 v count[6] (out)
                            322.932   data arrival time

                   640.000  640.000   clock cnt6 (rise edge)
                     2.656  642.656   clock network delay (propagated)
                     0.000  642.656   clock reconvergence pessimism
                    -0.400  642.256   output external delay
                            642.256   data required time
---------------------------------------------------------------------------
                            642.256   data required time
                           -322.932   data arrival time
---------------------------------------------------------------------------
                            319.325   slack (MET)


Startpoint: cnt7/Q (clock source 'cnt7')
Endpoint: count[7] (output port clocked by cnt7)
Path Group: cnt7
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                   640.000  640.000   clock cnt7 (fall edge)
                     3.073  643.073   clock source latency
   0.008    0.119    0.000  643.073 v cnt7/Q (rtspc_cbit_1)
   0.006    0.054    0.172  643.245 v cbuf7/X (rtspc_buf_1)
            0.054    0.000  643.245 v count[7] (out)
                            643.245   data arrival time

                  1280.000 1280.000   clock cnt7 (rise edge)
                     2.965 1282.965   clock network delay (propagated)
                     0.000 1282.965   clock reconvergence pessimism
                    -0.400 1282.565   output external delay
                           1282.565   data required time
---------------------------------------------------------------------------
                           1282.565   data required time
                           -643.245   data arrival time
---------------------------------------------------------------------------
                            639.320   slack (MET)


Startpoint: div3/Q (clock source 'div3')
Endpoint: div16 (output port clocked by div3)
Path Group: div3
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                    40.000   40.000   clock div3 (fall edge)
                     1.334   41.334   clock source latency
   0.004    0.080    0.000   41.334 v div3/Q (rtspc_cbit_1)
   0.006    0.052    0.153   41.487 v divbuf/X (rtspc_buf_1)
            0.052    0.000   41.487 v div16 (out)
                             41.487   data arrival time

                    80.000   80.000   clock div3 (rise edge)
                     1.224   81.224   clock network delay (propagated)
                     0.000   81.224   clock reconvergence pessimism
                    -0.400   80.824   output external delay
                             80.824   data required time
---------------------------------------------------------------------------
                             80.824   data required time
                            -41.487   data arrival time
---------------------------------------------------------------------------
                             39.336   slack (MET)


Startpoint: pre/Q (clock source 'pre')
Endpoint: div2 (output port clocked by pre)
Path Group: pre
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                     5.000    5.000   clock pre (fall edge)
                     0.399    5.399   clock source latency
   0.003    0.069    0.000    5.399 v pre/Q (rtspc_div2_1)
   0.006    0.054    0.150    5.549 v prebuf/X (rtspc_buf_1)
            0.054    0.000    5.549 v div2 (out)
                              5.549   data arrival time

                    10.000   10.000   clock pre (rise edge)
                     0.441   10.441   clock network delay (propagated)
                     0.000   10.441   clock reconvergence pessimism
                    -0.400   10.041   output external delay
                             10.041   data required time
---------------------------------------------------------------------------
                             10.041   data required time
                             -5.549   data arrival time
---------------------------------------------------------------------------
                              4.493   slack (MET)
```

Run time per step: build/times/block.md (not committed: it changes from run to run).

![routed block](block.png)
