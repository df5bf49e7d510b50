# Imtide build and checks

BUILD ?= build
JOBS ?= $(shell nproc)
PACKAGES = cmake g++ make patch libeigen3-dev libtomlplusplus-dev nlohmann-json3-dev libcli11-dev \
           libfmt-dev libgtest-dev zlib1g-dev libssl-dev ccache gnuplot-nox

.PHONY: deps build unit run test full clean

# Install missing Debian packages
deps:
	@missing=$$(for p in $(PACKAGES); do dpkg-query -W -f='$${Status}\n' $$p 2>/dev/null | grep -q 'ok installed' || echo $$p; done); \
	if [ -n "$$missing" ]; then \
	  echo "deps: installing$$(printf ' %s' $$missing)"; \
	  if [ "$$(id -u)" = 0 ]; then SUDO=; else SUDO=sudo; fi; \
	  $$SUDO apt-get update -q && DEBIAN_FRONTEND=noninteractive $$SUDO apt-get install -y -q $$missing; \
	else echo "deps: all installed"; fi

build: deps
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build $(BUILD) -j $(JOBS)

unit: build
	cd $(BUILD) && ctest --output-on-failure -j $(JOBS)

clean:
	rm -rf $(BUILD)
