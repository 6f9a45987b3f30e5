* comparator_alone: the comparator on its own bias mirror, differential input around vdd/2

vcb vcb 0 {vdd}
xcpd cpg cpg vcb vcb sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
icref cpg 0 10u
xcpo cib cpg vcb vcb sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vccm ccm 0 {vdd/2}
vcin cin 0 dc 0 ac 1
ecp cinp ccm cin 0 0.5
ecn cinn ccm cin 0 -0.5
xcn cinp cinn 0 vdd cout cib vdd 0 comparator
