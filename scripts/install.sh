#!/usr/bin/env bash
# Debian packages the build and the tests use. ngspice 45 (libngspice), the sky130 kit,
# OpenSTA, Yosys and signoff are expected on the machine already.
set -euo pipefail

packages=(
    build-essential cmake make gawk rsync gzip python3
    libeigen3-dev libgtest-dev libgmock-dev libssl-dev zlib1g-dev nlohmann-json3-dev
)

if [ "$(id -u)" -ne 0 ]; then
    sudo=sudo
else
    sudo=
fi
export DEBIAN_FRONTEND=noninteractive
$sudo apt-get update
$sudo apt-get install -y --no-install-recommends "${packages[@]}"

# Tools the project needs but does not install
missing=0
for tool in signoff sta yosys ngspice; do
    if ! command -v "$tool" > /dev/null; then
        echo "install.sh: $tool is not on PATH" >&2
        missing=1
    fi
done
if [ ! -e /usr/local/lib/libngspice.so ] || [ ! -e /usr/local/include/ngspice/sharedspice.h ]; then
    echo "install.sh: libngspice 45 is not installed under /usr/local" >&2
    missing=1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ] || [ ! -d "$PDK_ROOT/sky130_fd_sc_hdll" ]; then
    echo "install.sh: the sky130 kit is not at \$PDK_ROOT" >&2
    missing=1
fi
exit $missing
