# kawbypass-txpll

PYTHON ?= python3

.PHONY: test unit signoff loop-bench lock glitch-sweep

test: unit signoff

# measurement tests
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# every row at every corner
signoff:
	signoff run signoff/txpll.toml

# command bench of the closed loop, started by signoff
loop-bench:
	$(PYTHON) bench/loop.py

# closed loop at the typical corner
lock:
	signoff sim signoff/txpll.toml loop --corner tt -j 1

# enable swept in 2 ps steps at the slow corner, outside CI
glitch-sweep:
	mkdir -p build/glitch_sweep
	cd build/glitch_sweep && ngspice -b ../../bench/glitch_sweep.sp > sweep.log
	$(PYTHON) bench/glitch_post.py --dir build/glitch_sweep --phases 61
