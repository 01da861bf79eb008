* tadc cycle record

* Sourced by a top-level bench's .control block after its run: decodes the
* logic's outputs and writes stream.txt for model/post.py.
.control
linearize clk pd d7 d6 d5 d4 d3 d2 d1 d0 t valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ideal level
let count = v(d7)*128 + v(d6)*64 + v(d5)*32 + v(d4)*16 + v(d3)*8 + v(d2)*4 + v(d1)*2 + v(d0) + v(t)
let code = v(code9)*512 + v(code8)*256 + v(code7)*128 + v(code6)*64 + v(code5)*32 + v(code4)*16 + v(code3)*8 + v(code2)*4 + v(code1)*2 + v(code0)
set wr_singlescale
set wr_vecnames
wrdata stream.txt clk pd count code valid ideal level
.endc
