#!/usr/bin/env bash
set -euo pipefail

# an empty or unwritable home must not stop pip
if [ -z "${HOME:-}" ] || [ ! -w "${HOME}" ]; then
    export HOME="$(mktemp -d)"
fi
export PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1

need_apt=()
command -v ngspice >/dev/null || need_apt+=(ngspice)
command -v patch >/dev/null || need_apt+=(patch)
command -v rsync >/dev/null || need_apt+=(rsync)
command -v cc >/dev/null || need_apt+=(gcc)
if [ ${#need_apt[@]} -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}"
fi

python3 -m pip install -q -e .
command -v signoff >/dev/null || { echo "signoff is not installed; it is the project's sign-off tool" >&2; exit 1; }
