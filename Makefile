# kawbypass-txpll

PYTHON ?= python3

.PHONY: test unit signoff loop-bench lock

test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff:
	signoff run signoff/txpll.toml

loop-bench:
	$(PYTHON) bench/loop.py

lock:
	signoff sim signoff/txpll.toml loop --corner tt
