# crossings targets
.PHONY: crossings

# Every row's bench at each crossing of sweeps/crossings.toml, 3 runs at a time
crossings:
	python3 scripts/crossings.py --jobs 3 --calibrations 2
