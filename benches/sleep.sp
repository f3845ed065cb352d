Intaq power-down current and floating nodes

.include benches/surroundings.spice
.include spice/intaq.spice
.include build/logic/sequencer.spice

* SUPPLIES
* Two copies of the IP, each with its own supply and surroundings, start from
* all nodes low (a) and all nodes high (b).
vdd_a vdd_a 0 {vdd}
vdd_b vdd_b 0 {vdd}
vddb vddb 0 {vdd}
vtune vtune_src 0 0.85
xsur_a vdd_a vddb 0 ibias_a vtune_a vtune_src a_ip a_in a_qp a_qn a_ref a_enable a_rst_n
+ a_code0 a_code1 a_code2 ref_b enable_b rst_n_b code0_b code1_b code2_b surroundings
xsur_b vdd_b vddb 0 ibias_b vtune_b vtune_src b_ip b_in b_qp b_qn b_ref b_enable b_rst_n
+ b_code0 b_code1 b_code2 ref_b enable_b rst_n_b code0_b code1_b code2_b surroundings

* LOGIC INPUTS
* The drivers invert. REF keeps running, ENABLE is low, RST_N high, code 5.
* A high time of 15.425 ns stalls ngspice at the second rising edge, so
* 15.4 ns is used.
vref ref_b 0 pulse({vdd} 0 10n 0.2n 0.2n 15.4n 31.25n)
venable enable_b 0 {vdd}
vrst rst_n_b 0 0
vc0 code0_b 0 0
vc1 code1_b 0 {vdd}
vc2 code2_b 0 0

* IP COPIES
xa vdd_a 0 ibias_a a_ref a_enable a_rst_n a_code0 a_code1 a_code2 vtune_a a_ip a_in a_qp a_qn
+ a_ready a_timeout intaq
xb vdd_b 0 ibias_b b_ref b_enable b_rst_n b_code0 b_code1 b_code2 vtune_b b_ip b_in b_qp b_qn
+ b_ready b_timeout intaq

* STARTS
* The high start is 1.7 V, the lowest supply, at every corner. Nets inside the
* drawn qvco carry their extracted names (xbanki_a0 for xbanki.a0).
.ic v(xa.xcore.taili)=0 v(xa.xcore.tailq)=0 v(xa.xcore.vbn)=0 v(xa.xcore.vbp)=0 v(xa.xcore.nb)=0
+ v(xa.xcore.hold)=0 v(xa.xcore.repl)=0 v(xa.det)=0 v(xa.xcore.strobe)=0 v(xa.clk)=0 v(xa.xcore.refg)=0 v(xa.xcore.endly)=0 v(xa.xcore.endlya)=0
+ v(xa.bias_en)=0 v(xa.det_en)=0 v(xa.xcore.xbias.enb)=0 v(xa.xcore.xbias.tg)=0
+ v(xa.xcore.xbias.nx)=0 v(xa.xcore.xbias.vbnf)=0 v(xa.xcore.xbias.vbpf)=0
+ v(xa.xcore.vmid)=0 v(xa.xcore.xbias.midf)=0 v(xa.xcore.xdetector.enb)=0
+ v(xa.xcore.xdetector.nbd)=0 v(xa.xcore.xdetector.pgd)=0 v(xa.xcore.xdetector.vgr)=0
+ v(xa.xcore.xdetector.vg)=0 v(xa.xcore.xdetector.ns)=0 v(xa.xcore.xdetector.gip)=0
+ v(xa.xcore.xdetector.gin)=0 v(xa.xcore.xdetector.gqp)=0 v(xa.xcore.xdetector.gqn)=0
+ v(xa.xcore.xdetector.gr)=0 v(xa.xcore.xcomparator.enb)=0 v(xa.xcore.xcomparator.ckb)=0
+ v(xa.xcore.xcomparator.tail)=0 v(xa.xcore.xcomparator.x1)=0 v(xa.xcore.xcomparator.x2)=0
+ v(xa.xcore.xcomparator.d1)=0 v(xa.xcore.xcomparator.d2)=0 v(xa.xcore.xcomparator.qa)=0
+ v(xa.xcore.xcomparator.qb)=0 v(xa.xcore.xcomparator.detb)=0 v(xa.xcore.xcomparator.ba)=0
+ v(xa.xcore.bnip)=0 v(xa.xcore.bnin)=0 v(xa.xcore.bpip)=0
+ v(xa.xcore.bpin)=0 v(xa.xcore.bnqp)=0 v(xa.xcore.bnqn)=0
+ v(xa.xcore.bpqp)=0 v(xa.xcore.bpqn)=0 v(xa.xcore.xqvco.knip)=0
+ v(xa.xcore.xqvco.kpip)=0 v(xa.xcore.xqvco.knin)=0 v(xa.xcore.xqvco.kpin)=0
+ v(xa.xcore.xqvco.knqp)=0 v(xa.xcore.xqvco.kpqp)=0 v(xa.xcore.xqvco.knqn)=0
+ v(xa.xcore.xqvco.kpqn)=0 v(xa.xcore.xqvco.xbanki_a0)=0 v(xa.xcore.xqvco.xbanki_b0)=0
+ v(xa.xcore.xqvco.xbanki_a1)=0 v(xa.xcore.xqvco.xbanki_b1)=0 v(xa.xcore.xqvco.xbanki_a2)=0
+ v(xa.xcore.xqvco.xbanki_b2)=0 v(xa.xcore.xqvco.xbanki_codeb0)=0 v(xa.xcore.xqvco.xbanki_codeb1)=0
+ v(xa.xcore.xqvco.xbanki_codeb2)=0 v(xa.xcore.xqvco.xbankq_a0)=0 v(xa.xcore.xqvco.xbankq_b0)=0
+ v(xa.xcore.xqvco.xbankq_a1)=0 v(xa.xcore.xqvco.xbankq_b1)=0 v(xa.xcore.xqvco.xbankq_a2)=0
+ v(xa.xcore.xqvco.xbankq_b2)=0 v(xa.xcore.xqvco.xbankq_codeb0)=0 v(xa.xcore.xqvco.xbankq_codeb1)=0
+ v(xa.xcore.xqvco.xbankq_codeb2)=0 v(a_ip)=0 v(a_in)=0 v(a_qp)=0 v(a_qn)=0 v(a_ready)=0
+ v(a_timeout)=0
.ic v(xb.xcore.taili)=1.7 v(xb.xcore.tailq)=1.7 v(xb.xcore.vbn)=1.7 v(xb.xcore.vbp)=1.7
+ v(xb.xcore.nb)=1.7 v(xb.xcore.hold)=1.7 v(xb.xcore.repl)=1.7 v(xb.det)=1.7
+ v(xb.xcore.strobe)=1.7 v(xb.clk)=1.7 v(xb.xcore.refg)=1.7 v(xb.xcore.endly)=1.7 v(xb.xcore.endlya)=1.7
+ v(xb.bias_en)=1.7 v(xb.det_en)=1.7
+ v(xb.xcore.xbias.enb)=1.7 v(xb.xcore.xbias.tg)=1.7 v(xb.xcore.xbias.nx)=1.7
+ v(xb.xcore.vmid)=1.7 v(xb.xcore.xbias.midf)=1.7
+ v(xb.xcore.xbias.vbnf)=1.7 v(xb.xcore.xbias.vbpf)=1.7 v(xb.xcore.xdetector.enb)=1.7 v(xb.xcore.xdetector.nbd)=1.7
+ v(xb.xcore.xdetector.pgd)=1.7 v(xb.xcore.xdetector.vgr)=1.7 v(xb.xcore.xdetector.vg)=1.7
+ v(xb.xcore.xdetector.ns)=1.7 v(xb.xcore.xdetector.gip)=1.7 v(xb.xcore.xdetector.gin)=1.7
+ v(xb.xcore.xdetector.gqp)=1.7 v(xb.xcore.xdetector.gqn)=1.7 v(xb.xcore.xdetector.gr)=1.7
+ v(xb.xcore.xcomparator.enb)=1.7 v(xb.xcore.xcomparator.ckb)=1.7
+ v(xb.xcore.xcomparator.tail)=1.7 v(xb.xcore.xcomparator.x1)=1.7
+ v(xb.xcore.xcomparator.x2)=1.7 v(xb.xcore.xcomparator.d1)=1.7 v(xb.xcore.xcomparator.d2)=1.7
+ v(xb.xcore.xcomparator.qa)=1.7 v(xb.xcore.xcomparator.qb)=1.7
+ v(xb.xcore.xcomparator.detb)=1.7 v(xb.xcore.xcomparator.ba)=1.7 v(xb.xcore.bnip)=1.7
+ v(xb.xcore.bnin)=1.7 v(xb.xcore.bpip)=1.7 v(xb.xcore.bpin)=1.7
+ v(xb.xcore.bnqp)=1.7 v(xb.xcore.bnqn)=1.7 v(xb.xcore.bpqp)=1.7
+ v(xb.xcore.bpqn)=1.7 v(xb.xcore.xqvco.knip)=1.7 v(xb.xcore.xqvco.kpip)=1.7
+ v(xb.xcore.xqvco.knin)=1.7 v(xb.xcore.xqvco.kpin)=1.7 v(xb.xcore.xqvco.knqp)=1.7
+ v(xb.xcore.xqvco.kpqp)=1.7 v(xb.xcore.xqvco.knqn)=1.7 v(xb.xcore.xqvco.kpqn)=1.7
+ v(xb.xcore.xqvco.xbanki_a0)=1.7 v(xb.xcore.xqvco.xbanki_b0)=1.7
+ v(xb.xcore.xqvco.xbanki_a1)=1.7 v(xb.xcore.xqvco.xbanki_b1)=1.7
+ v(xb.xcore.xqvco.xbanki_a2)=1.7 v(xb.xcore.xqvco.xbanki_b2)=1.7
+ v(xb.xcore.xqvco.xbanki_codeb0)=1.7 v(xb.xcore.xqvco.xbanki_codeb1)=1.7
+ v(xb.xcore.xqvco.xbanki_codeb2)=1.7 v(xb.xcore.xqvco.xbankq_a0)=1.7
+ v(xb.xcore.xqvco.xbankq_b0)=1.7 v(xb.xcore.xqvco.xbankq_a1)=1.7
+ v(xb.xcore.xqvco.xbankq_b1)=1.7 v(xb.xcore.xqvco.xbankq_a2)=1.7
+ v(xb.xcore.xqvco.xbankq_b2)=1.7 v(xb.xcore.xqvco.xbankq_codeb0)=1.7
+ v(xb.xcore.xqvco.xbankq_codeb1)=1.7 v(xb.xcore.xqvco.xbankq_codeb2)=1.7 v(b_ip)=1.7
+ v(b_in)=1.7 v(b_qp)=1.7 v(b_qn)=1.7 v(b_ready)=1.7 v(b_timeout)=1.7

.control
tran 1n 1.7u

* POWER-DOWN CURRENT
* Averaged over 22 REF cycles after 1 us, the larger of the two starts.
meas tran idd_a avg i(vdd_a) from=1.0u to=1.7u
meas tran idd_b avg i(vdd_b) from=1.0u to=1.7u
let idd_pd_na = -1e9 * idd_a
if -1e9 * idd_b > idd_pd_na
  let idd_pd_na = -1e9 * idd_b
end
echo "idd_pd_na = $&idd_pd_na"

* FLOATING NODES
* A node counts where the two starts still differ by more than 0.1 V.
let last = length(time) - 1
let floating_nodes = 0
let worst = 0
foreach node xcore.taili xcore.tailq xcore.vbn xcore.vbp xcore.nb xcore.hold xcore.repl det xcore.strobe clk xcore.refg xcore.endly xcore.endlya bias_en det_en xcore.xbias.enb xcore.xbias.tg xcore.xbias.nx xcore.xbias.vbnf xcore.xbias.vbpf xcore.vmid xcore.xbias.midf xcore.xdetector.enb xcore.xdetector.nbd xcore.xdetector.pgd xcore.xdetector.vgr xcore.xdetector.vg xcore.xdetector.ns xcore.xdetector.gip xcore.xdetector.gin xcore.xdetector.gqp xcore.xdetector.gqn xcore.xdetector.gr xcore.xcomparator.enb xcore.xcomparator.ckb xcore.xcomparator.tail xcore.xcomparator.x1 xcore.xcomparator.x2 xcore.xcomparator.d1 xcore.xcomparator.d2 xcore.xcomparator.qa xcore.xcomparator.qb xcore.xcomparator.detb xcore.xcomparator.ba xcore.bnip xcore.bnin xcore.bpip xcore.bpin xcore.bnqp xcore.bnqn xcore.bpqp xcore.bpqn xcore.xqvco.knip xcore.xqvco.kpip xcore.xqvco.knin xcore.xqvco.kpin xcore.xqvco.knqp xcore.xqvco.kpqp xcore.xqvco.knqn xcore.xqvco.kpqn xcore.xqvco.xbanki_a0 xcore.xqvco.xbanki_b0 xcore.xqvco.xbanki_a1 xcore.xqvco.xbanki_b1 xcore.xqvco.xbanki_a2 xcore.xqvco.xbanki_b2 xcore.xqvco.xbanki_codeb0 xcore.xqvco.xbanki_codeb1 xcore.xqvco.xbanki_codeb2 xcore.xqvco.xbankq_a0 xcore.xqvco.xbankq_b0 xcore.xqvco.xbankq_a1 xcore.xqvco.xbankq_b1 xcore.xqvco.xbankq_a2 xcore.xqvco.xbankq_b2 xcore.xqvco.xbankq_codeb0 xcore.xqvco.xbankq_codeb1 xcore.xqvco.xbankq_codeb2
  let difference = abs(v(xa.$node)[last] - v(xb.$node)[last])
  if difference > worst
    let worst = difference
  end
  if difference > 0.1
    let floating_nodes = floating_nodes + 1
    echo "floating: $node"
  end
end
foreach node ip in qp qn ready timeout
  let difference = abs(v(a_$node)[last] - v(b_$node)[last])
  if difference > worst
    let worst = difference
  end
  if difference > 0.1
    let floating_nodes = floating_nodes + 1
    echo "floating: $node"
  end
end
echo "floating_nodes = $&floating_nodes"
echo "largest_difference_v = $&worst"
.endc
.end
