# Block `tspc_demo`: placed and routed by OpenROAD, signed off with the kit's decks

Source `blocks/tspc_demo/` (structural Verilog, SDC), flow `blocks/flow.tcl` (plain OpenROAD Tcl), `lib/rtspc.lef`, `lib/rtspc_*.lib`. Regenerate: `make block`.

| item | value |
|---|---|
| cells | 192 (58 logic of which 4 from CTS and 0 hold buffers, 16 rtspc_tap, 118 fill) |
| die / core | 49.56 x 53.16 um / 42.66 x 40.32 um (1720 um2) |
| cell area, utilisation | 1116 um2, 65% of the core (OpenROAD report_design_area, fill excluded) |
| routed wire length | 891 um (Metal1-Metal4 signal routing) |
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
| rtspc_fill_1 | 14 |
| rtspc_fill_2 | 104 |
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
| tt | rtspc_typ_1p20V_25C.lib | 2.317 | 0.000 | 0.047 | 0 | 0 |
| ss | rtspc_slow_1p08V_125C.lib | 0.811 | 0.000 | 0.050 | 0 | 0 |

Worst setup path at tt:

```
Startpoint: cnt7/Q (clock source 'cnt7')
Endpoint: flag (output port clocked by clk)
Path Group: clk
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                     0.000    0.000   clock cnt7 (rise edge)
                     1.792    1.792   clock source latency
   0.008    0.084    0.000    1.792 ^ cnt7/Q (rtspc_cbit_1)
   0.005    0.056    0.075    1.867 v g67/Y (rtspc_nand2_1)
   0.006    0.071    0.077    1.945 ^ g47/Y (rtspc_nor2_1)
   0.005    0.051    0.071    2.015 v gall/Y (rtspc_nand2_1)
   0.005    0.066    0.078    2.093 ^ gen/Y (rtspc_nor2_1)
   0.023    0.141    0.143    2.236 v gout/Y (rtspc_nand2_1)
   0.006    0.036    0.047    2.283 ^ fdrv/Y (rtspc_inv_4)
            0.036    0.000    2.283 ^ flag (out)
                              2.283   data arrival time

                     5.000    5.000   clock clk (rise edge)
                     0.000    5.000   clock network delay (propagated)
                     0.000    5.000   clock reconvergence pessimism
                    -0.400    4.600   output external delay
                              4.600   data required time
---------------------------------------------------------------------------
                              4.600   data required time
                             -2.283   data arrival time
---------------------------------------------------------------------------
                              2.317   slack (MET)


Startpoint: cnt0/Q (clock source 'cnt0')
Endpoint: count[0] (output port clocked by cnt0)
Path Group: cnt0
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                     5.000    5.000   clock cnt0 (fall edge)
                     0.436    5.436   clock source latency
   0.010    0.087    0.000    5.436 v cnt0/Q (rtspc_cbit_1)
   0.007    0.035    0.114    5.549 v cbuf0/X (rtspc_buf_1)
            0.035    0.000    5.549 v count[0] (out)
                              5.549   data arrival time

                    10.000   10.000   clock cnt0 (rise edge)
                     0.377   10.377   clock network delay (propagated)
                     0.000   10.377   clock reconvergence pessimism
                    -0.400    9.977   output external delay
                              9.977   data required time
---------------------------------------------------------------------------
                              9.977   data required time
                             -5.549   data arrival time
---------------------------------------------------------------------------
                              4.427   slack (MET)


Startpoint: cnt1/Q (clock source 'cnt1')
Endpoint: count[1] (output port clocked by cnt1)
Path Group: cnt1
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                    10.000   10.000   clock cnt1 (fall edge)
                     0.646   10.646   clock source latency
   0.011    0.090    0.000   10.646 v cnt1/Q (rtspc_cbit_1)
   0.006    0.034    0.113   10.759 v cbuf1/X (rtspc_buf_1)
            0.034    0.000   10.759 v count[1] (out)
                             10.759   data arrival time

                    20.000   20.000   clock cnt1 (rise edge)
                     0.587   20.587   clock network delay (propagated)
                     0.000   20.587   clock reconvergence pessimism
                    -0.400   20.187   output external delay
                             20.187   data required time
---------------------------------------------------------------------------
                             20.187   data required time
                            -10.759   data arrival time
---------------------------------------------------------------------------
                              9.428   slack (MET)


Startpoint: cnt2/Q (clock source 'cnt2')
Endpoint: count[2] (output port clocked by cnt2)
Path Group: cnt2
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                    20.000   20.000   clock cnt2 (fall edge)
                     0.852   20.852   clock source latency
   0.010    0.086    0.000   20.852 v cnt2/Q (rtspc_cbit_1)
   0.006    0.032    0.111   20.962 v cbuf2/X (rtspc_buf_1)
            0.032    0.000   20.962 v count[2] (out)
                             20.962   data arrival time

                    40.000   40.000   clock cnt2 (rise edge)
                     0.793   40.793   clock network delay (propagated)
                     0.000   40.793   clock reconvergence pessimism
                    -0.400   40.393   output external delay
                             40.393   data required time
---------------------------------------------------------------------------
                             40.393   data required time
                            -20.962   data arrival time
---------------------------------------------------------------------------
                             19.431   slack (MET)


Startpoint: cnt3/Q (clock source 'cnt3')
Endpoint: count[3] (output port clocked by cnt3)
Path Group: cnt3
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                    40.000   40.000   clock cnt3 (fall edge)
                     1.056   41.056   clock source latency
   0.010    0.085    0.000   41.056 v cnt3/Q (rtspc_cbit_1)
   0.007    0.036    0.113   41.170 v cbuf3/X (rtspc_buf_1)
            0.036    0.000   41.170 v count[3] (out)
                             41.170   data arrival time

                    80.000   80.000   clock cnt3 (rise edge)
                     0.998   80.998   clock network delay (propagated)
                     0.000   80.998   clock reconvergence pessimism
                    -0.400   80.598   output external delay
                             80.598   data required time
---------------------------------------------------------------------------
                             80.598   data required time
                            -41.170   data arrival time
---------------------------------------------------------------------------
                             39.428   slack (MET)


Startpoint: cnt4/Q (clock source 'cnt4')
Endpoint: count[4] (output port clocked by cnt4)
Path Group: cnt4
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                    80.000   80.000   clock cnt4 (fall edge)
                     1.259   81.259   clock source latency
   0.010    0.084    0.000   81.259 v cnt4/Q (rtspc_cbit_1)
   0.006    0.033    0.110   81.370 v cbuf4/X (rtspc_buf_1)
            0.033    0.000   81.370 v count[4] (out)
                             81.370   data arrival time

                   160.000  160.000   clock cnt4 (rise edge)
                     1.200  161.200   clock network delay (propagated)
                     0.000  161.200   clock reconvergence pessimism
                    -0.400  160.800   output external delay
                            160.800   data required time
---------------------------------------------------------------------------
                            160.800   data required time
                            -81.370   data arrival time
---------------------------------------------------------------------------
                             79.430   slack (MET)


Startpoint: cnt5/Q (clock source 'cnt5')
Endpoint: count[5] (output port clocked by cnt5)
Path Group: cnt5
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                   160.000  160.000   clock cnt5 (fall edge)
                     1.462  161.462   clock source latency
   0.010    0.086    0.000  161.462 v cnt5/Q (rtspc_cbit_1)
   0.006    0.033    0.112  161.574 v cbuf5/X (rtspc_buf_1)
            0.033    0.000  161.574 v count[5] (out)
                            161.574   data arrival time

                   320.000  320.000   clock cnt5 (rise edge)
                     1.402  321.402   clock network delay (propagated)
                     0.000  321.402   clock reconvergence pessimism
                    -0.400  321.002   output external delay
                            321.002   data required time
---------------------------------------------------------------------------
                            321.002   data required time
                           -161.574   data arrival time
---------------------------------------------------------------------------
                            159.429   slack (MET)


Startpoint: cnt6/Q (clock source 'cnt6')
Endpoint: count[6] (output port clocked by cnt6)
Path Group: cnt6
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                   320.000  320.000   clock cnt6 (fall edge)
                     1.666  321.666   clock source latency
   0.010    0.084    0.000  321.666 v cnt6/Q (rtspc_cbit_1)
   0.006    0.033    0.110  321.777 v cbuf6/X (rtspc_buf_1)
            0.033    0.000  321.777 v count[6] (out)
                            321.777   data arrival time

                   640.000  640.000   clock cnt6 (rise edge)
                     1.607  641.607   clock network delay (propagated)
                     0.000  641.607   clock reconvergence pessimism
                    -0.400  641.207   output external delay
                            641.207   data required time
---------------------------------------------------------------------------
                            641.207   data required time
                           -321.777   data arrival time
---------------------------------------------------------------------------
                            319.431   slack (MET)


Startpoint: cnt7/Q (clock source 'cnt7')
Endpoint: count[7] (output port clocked by cnt7)
Path Group: cnt7
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                   640.000  640.000   clock cnt7 (fall edge)
                     1.859  641.859   clock source latency
   0.008    0.072    0.000  641.859 v cnt7/Q (rtspc_cbit_1)
   0.006    0.034    0.106  641.965 v cbuf7/X (rtspc_buf_1)
            0.034    0.000  641.965 v count[7] (out)
                            641.965   data arrival time

                  1280.000 1280.000   clock cnt7 (rise edge)
                     1.792 1281.792   clock network delay (propagated)
                     0.000 1281.792   clock reconvergence pessimism
                    -0.400 1281.392   output external delay
                           1281.392   data required time
---------------------------------------------------------------------------
                           1281.392   data required time
                           -641.965   data arrival time
---------------------------------------------------------------------------
                            639.427   slack (MET)


Startpoint: div3/Q (clock source 'div3')
Endpoint: div16 (output port clocked by div3)
Path Group: div3
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                    40.000   40.000   clock div3 (fall edge)
                     0.809   40.809   clock source latency
   0.004    0.050    0.000   40.809 v div3/Q (rtspc_cbit_1)
   0.006    0.033    0.096   40.905 v divbuf/X (rtspc_buf_1)
            0.033    0.000   40.905 v div16 (out)
                             40.905   data arrival time

                    80.000   80.000   clock div3 (rise edge)
                     0.742   80.742   clock network delay (propagated)
                     0.000   80.742   clock reconvergence pessimism
                    -0.400   80.342   output external delay
                             80.342   data required time
---------------------------------------------------------------------------
                             80.342   data required time
                            -40.905   data arrival time
---------------------------------------------------------------------------
                             39.437   slack (MET)


Startpoint: pre/Q (clock source 'pre')
Endpoint: div2 (output port clocked by pre)
Path Group: pre
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                     5.000    5.000   clock pre (fall edge)
                     0.247    5.247   clock source latency
   0.003    0.046    0.000    5.247 v pre/Q (rtspc_div2_1)
   0.006    0.033    0.095    5.342 v prebuf/X (rtspc_buf_1)
            0.033    0.000    5.342 v div2 (out)
                              5.342   data arrival time

                    10.000   10.000   clock pre (rise edge)
                     0.276   10.276   clock network delay (propagated)
                     0.000   10.276   clock reconvergence pessimism
                    -0.400    9.876   output external delay
                              9.876   data required time
---------------------------------------------------------------------------
                              9.876   data required time
                             -5.342   data arrival time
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
                     2.997    2.997   clock source latency
   0.008    0.131    0.000    2.997 ^ cnt7/Q (rtspc_cbit_1)
   0.005    0.090    0.124    3.121 v g67/Y (rtspc_nand2_1)
   0.005    0.105    0.123    3.244 ^ g47/Y (rtspc_nor2_1)
   0.005    0.078    0.115    3.360 v gall/Y (rtspc_nand2_1)
   0.005    0.097    0.124    3.483 ^ gen/Y (rtspc_nor2_1)
   0.023    0.228    0.227    3.710 v gout/Y (rtspc_nand2_1)
   0.006    0.057    0.079    3.789 ^ fdrv/Y (rtspc_inv_4)
            0.057    0.000    3.789 ^ flag (out)
                              3.789   data arrival time

                     5.000    5.000   clock clk (rise edge)
                     0.000    5.000   clock network delay (propagated)
                     0.000    5.000   clock reconvergence pessimism
                    -0.400    4.600   output external delay
                              4.600   data required time
---------------------------------------------------------------------------
                              4.600   data required time
                             -3.789   data arrival time
---------------------------------------------------------------------------
                              0.811   slack (MET)


Startpoint: cnt0/Q (clock source 'cnt0')
Endpoint: count[0] (output port clocked by cnt0)
Path Group: cnt0
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                     5.000    5.000   clock cnt0 (fall edge)
                     0.715    5.715   clock source latency
   0.010    0.143    0.000    5.715 v cnt0/Q (rtspc_cbit_1)
   0.007    0.055    0.182    5.897 v cbuf0/X (rtspc_buf_1)
            0.055    0.000    5.897 v count[0] (out)
                              5.897   data arrival time

                    10.000   10.000   clock cnt0 (rise edge)
                     0.619   10.619   clock network delay (propagated)
                     0.000   10.619   clock reconvergence pessimism
                    -0.400   10.219   output external delay
                             10.219   data required time
---------------------------------------------------------------------------
                             10.219   data required time
                             -5.897   data arrival time
---------------------------------------------------------------------------
                              4.322   slack (MET)


Startpoint: cnt1/Q (clock source 'cnt1')
Endpoint: count[1] (output port clocked by cnt1)
Path Group: cnt1
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                    10.000   10.000   clock cnt1 (fall edge)
                     1.066   11.066   clock source latency
   0.011    0.147    0.000   11.066 v cnt1/Q (rtspc_cbit_1)
   0.006    0.053    0.182   11.247 v cbuf1/X (rtspc_buf_1)
            0.053    0.000   11.247 v count[1] (out)
                             11.247   data arrival time

                    20.000   20.000   clock cnt1 (rise edge)
                     0.971   20.971   clock network delay (propagated)
                     0.000   20.971   clock reconvergence pessimism
                    -0.400   20.571   output external delay
                             20.571   data required time
---------------------------------------------------------------------------
                             20.571   data required time
                            -11.247   data arrival time
---------------------------------------------------------------------------
                              9.324   slack (MET)


Startpoint: cnt2/Q (clock source 'cnt2')
Endpoint: count[2] (output port clocked by cnt2)
Path Group: cnt2
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                    20.000   20.000   clock cnt2 (fall edge)
                     1.411   21.411   clock source latency
   0.010    0.140    0.000   21.411 v cnt2/Q (rtspc_cbit_1)
   0.006    0.051    0.177   21.588 v cbuf2/X (rtspc_buf_1)
            0.051    0.000   21.588 v count[2] (out)
                             21.588   data arrival time

                    40.000   40.000   clock cnt2 (rise edge)
                     1.316   41.316   clock network delay (propagated)
                     0.000   41.316   clock reconvergence pessimism
                    -0.400   40.916   output external delay
                             40.916   data required time
---------------------------------------------------------------------------
                             40.916   data required time
                            -21.588   data arrival time
---------------------------------------------------------------------------
                             19.328   slack (MET)


Startpoint: cnt3/Q (clock source 'cnt3')
Endpoint: count[3] (output port clocked by cnt3)
Path Group: cnt3
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                    40.000   40.000   clock cnt3 (fall edge)
                     1.753   41.753   clock source latency
   0.010    0.139    0.000   41.753 v cnt3/Q (rtspc_cbit_1)
   0.007    0.056    0.182   41.934 v cbuf3/X (rtspc_buf_1)
            0.056    0.000   41.934 v count[3] (out)
                             41.934   data arrival time

                    80.000   80.000   clock cnt3 (rise edge)
                     1.658   81.658   clock network delay (propagated)
                     0.000   81.658   clock reconvergence pessimism
                    -0.400   81.258   output external delay
                             81.258   data required time
---------------------------------------------------------------------------
                             81.258   data required time
                            -41.934   data arrival time
---------------------------------------------------------------------------
                             39.324   slack (MET)


Startpoint: cnt4/Q (clock source 'cnt4')
Endpoint: count[4] (output port clocked by cnt4)
Path Group: cnt4
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                    80.000   80.000   clock cnt4 (fall edge)
                     2.094   82.094   clock source latency
   0.010    0.140    0.000   82.094 v cnt4/Q (rtspc_cbit_1)
   0.006    0.051    0.177   82.272 v cbuf4/X (rtspc_buf_1)
            0.051    0.000   82.272 v count[4] (out)
                             82.272   data arrival time

                   160.000  160.000   clock cnt4 (rise edge)
                     2.000  162.000   clock network delay (propagated)
                     0.000  162.000   clock reconvergence pessimism
                    -0.400  161.600   output external delay
                            161.600   data required time
---------------------------------------------------------------------------
                            161.600   data required time
                            -82.272   data arrival time
---------------------------------------------------------------------------
                             79.328   slack (MET)


Startpoint: cnt5/Q (clock source 'cnt5')
Endpoint: count[5] (output port clocked by cnt5)
Path Group: cnt5
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                   160.000  160.000   clock cnt5 (fall edge)
                     2.437  162.437   clock source latency
   0.010    0.141    0.000  162.437 v cnt5/Q (rtspc_cbit_1)
   0.006    0.052    0.179  162.616 v cbuf5/X (rtspc_buf_1)
            0.052    0.000  162.616 v count[5] (out)
                            162.616   data arrival time

                   320.000  320.000   clock cnt5 (rise edge)
                     2.342  322.342   clock network delay (propagated)
                     0.000  322.342   clock reconvergence pessimism
                    -0.400  321.942   output external delay
                            321.942   data required time
---------------------------------------------------------------------------
                            321.942   data required time
                           -162.616   data arrival time
---------------------------------------------------------------------------
                            159.326   slack (MET)


Startpoint: cnt6/Q (clock source 'cnt6')
Endpoint: count[6] (output port clocked by cnt6)
Path Group: cnt6
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                   320.000  320.000   clock cnt6 (fall edge)
                     2.780  322.780   clock source latency
   0.010    0.141    0.000  322.780 v cnt6/Q (rtspc_cbit_1)
   0.006    0.052    0.178  322.958 v cbuf6/X (rtspc_buf_1)
            0.052    0.000  322.958 v count[6] (out)
                            322.958   data arrival time

                   640.000  640.000   clock cnt6 (rise edge)
                     2.685  642.685   clock network delay (propagated)
                     0.000  642.685   clock reconvergence pessimism
                    -0.400  642.285   output external delay
                            642.285   data required time
---------------------------------------------------------------------------
                            642.285   data required time
                           -322.958   data arrival time
---------------------------------------------------------------------------
                            319.327   slack (MET)


Startpoint: cnt7/Q (clock source 'cnt7')
Endpoint: count[7] (output port clocked by cnt7)
Path Group: cnt7
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                   640.000  640.000   clock cnt7 (fall edge)
                     3.105  643.105   clock source latency
   0.008    0.118    0.000  643.105 v cnt7/Q (rtspc_cbit_1)
   0.006    0.053    0.170  643.274 v cbuf7/X (rtspc_buf_1)
            0.053    0.000  643.275 v count[7] (out)
                            643.275   data arrival time

                  1280.000 1280.000   clock cnt7 (rise edge)
                     2.997 1282.997   clock network delay (propagated)
                     0.000 1282.997   clock reconvergence pessimism
                    -0.400 1282.597   output external delay
                           1282.597   data required time
---------------------------------------------------------------------------
                           1282.597   data required time
                           -643.275   data arrival time
---------------------------------------------------------------------------
                            639.323   slack (MET)


Startpoint: div3/Q (clock source 'div3')
Endpoint: div16 (output port clocked by div3)
Path Group: div3
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                    40.000   40.000   clock div3 (fall edge)
                     1.347   41.347   clock source latency
   0.004    0.083    0.000   41.347 v div3/Q (rtspc_cbit_1)
   0.006    0.052    0.153   41.499 v divbuf/X (rtspc_buf_1)
            0.052    0.000   41.499 v div16 (out)
                             41.499   data arrival time

                    80.000   80.000   clock div3 (rise edge)
                     1.237   81.237   clock network delay (propagated)
                     0.000   81.237   clock reconvergence pessimism
                    -0.400   80.837   output external delay
                             80.837   data required time
---------------------------------------------------------------------------
                             80.837   data required time
                            -41.499   data arrival time
---------------------------------------------------------------------------
                             39.337   slack (MET)


Startpoint: pre/Q (clock source 'pre')
Endpoint: div2 (output port clocked by pre)
Path Group: pre
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                     5.000    5.000   clock pre (fall edge)
                     0.407    5.407   clock source latency
   0.003    0.070    0.000    5.407 v pre/Q (rtspc_div2_1)
   0.006    0.052    0.147    5.555 v prebuf/X (rtspc_buf_1)
            0.052    0.000    5.555 v div2 (out)
                              5.555   data arrival time

                    10.000   10.000   clock pre (rise edge)
                     0.450   10.450   clock network delay (propagated)
                     0.000   10.450   clock reconvergence pessimism
                    -0.400   10.050   output external delay
                             10.050   data required time
---------------------------------------------------------------------------
                             10.050   data required time
                             -5.555   data arrival time
---------------------------------------------------------------------------
                              4.495   slack (MET)
```

## Run time per step (s)

One run on 2 cores of a machine shared with other jobs (times are pessimistic).

| step | s |
|---|---|
| openroad: read | 0.0 |
| openroad: floorplan | 0.0 |
| openroad: tapcell | 0.0 |
| openroad: pdn | 0.0 |
| openroad: place | 0.0 |
| openroad: cts | 7.1 |
| openroad: fill | 0.0 |
| openroad: global_route | 0.1 |
| openroad: detailed_route | 9.2 |
| openroad: write | 0.0 |
| openroad | 17.3 |
| merge | 0.0 |
| sta | 0.4 |
| drc | 31.4 |
| lvs | 6.1 |

![routed block](block.png)
