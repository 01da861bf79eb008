* tadc cycle record

* Sourced by a top-level bench's .control block after its run: decodes the
* logic's outputs and writes stream.txt for model/post.py.
.control
* A bench whose run a stop may end early sets record_as_simulated: linearize
* would pad its vectors with zeros to the .tran's end.
if $?record_as_simulated
else
  linearize clk pd d7 d6 d5 d4 d3 d2 d1 d0 t valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ideal level
end
* Decode each line at half the logic level, so a bump on a driven gate
* reads as the logic does; the columns stay scaled by the level.
let half = v(level) / 2
let count = v(level) * ((v(d7) gt half) * 128 + (v(d6) gt half) * 64 + (v(d5) gt half) * 32 + (v(d4) gt half) * 16 + (v(d3) gt half) * 8 + (v(d2) gt half) * 4 + (v(d1) gt half) * 2 + (v(d0) gt half) * 1 + (v(t) gt half) * 1)
let code = v(level) * ((v(code9) gt half) * 512 + (v(code8) gt half) * 256 + (v(code7) gt half) * 128 + (v(code6) gt half) * 64 + (v(code5) gt half) * 32 + (v(code4) gt half) * 16 + (v(code3) gt half) * 8 + (v(code2) gt half) * 4 + (v(code1) gt half) * 2 + (v(code0) gt half) * 1)
set wr_singlescale
set wr_vecnames
wrdata stream.txt clk pd count code valid ideal level
* run time, for scripts/run_times.py
rusage
.endc
