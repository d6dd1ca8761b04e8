* ==============================================================================
* outbuf.sp  behavioural output buffer for loop benches
* ==============================================================================
* The threshold is the input's mean over about 1 ns, as in the AC-coupled,
* self-biased first stage, so the duty at clk_out follows the input's own. The
* soft gain gives edges of about 10 ps.

.subckt outbuf_bm in clk_out vdd vss params: window=1n gain=10

Rmean in   mean 100k
Cmean mean vss  {window/100k}

Bout clk_out vss V = v(vdd,vss)*0.5*(1 + tanh(gain*(v(in,vss) - v(mean,vss))))

.ends outbuf_bm
