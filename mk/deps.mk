# Packages that the build, the tests and the plots use

DEBIAN_PACKAGES := cmake g++ make pkg-config python3 libeigen3-dev libfftw3-dev libgtest-dev python3-matplotlib
EDA_TOOLS := ngspice verilator iverilog yosys signoff

.PHONY: deps

# Install the Debian packages that are missing, and check the EDA tools that the machine provides
deps:
	@missing=$$(for package in $(DEBIAN_PACKAGES); do \
	    dpkg-query -W -f='$${Status}\n' $$package 2>/dev/null | grep -q '^install ok installed$$' || echo $$package; \
	  done); \
	if [ -n "$$missing" ]; then \
	  echo "deps: installing" $$missing; \
	  if [ "$$(id -u)" -eq 0 ]; then sudo=; elif command -v sudo >/dev/null; then sudo=sudo; \
	  else echo "deps: missing $$missing, and no root to install them" >&2; exit 1; fi; \
	  $$sudo env DEBIAN_FRONTEND=noninteractive apt-get update -qq && \
	  $$sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $$missing >/dev/null || exit 1; \
	fi
	@for tool in $(EDA_TOOLS); do \
	  command -v $$tool >/dev/null || { echo "deps: $$tool is not on PATH; it comes with the machine, not from a package" >&2; exit 1; }; \
	done
	@$(or $(PYTHON_EXE),python3) -c 'import klayout.db' 2>/dev/null || { \
	  echo "deps: the Python in PYTHON_EXE has no klayout module, which make layout needs" >&2; exit 1; }
	@echo "deps: every package and tool is there"
