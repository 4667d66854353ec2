#!/usr/bin/env bash
# ============================================================================
# debian.sh           install the Debian packages of the build
# ============================================================================
set -u

if [ $# -eq 0 ]; then
    echo "debian.sh: no packages given" >&2
    exit 2
fi

if ! command -v dpkg-query > /dev/null; then
    echo "dpkg-query not found: install these Debian packages by hand: $*" >&2
    exit 1
fi

# a package counts as installed only in dpkg's "install ok installed" state
absent() {
    list=""
    for package in "$@"; do
        status=$(dpkg-query -W -f='${Status}' "$package" 2> /dev/null)
        [ "$status" = "install ok installed" ] || list="$list $package"
    done
    echo "${list# }"
}

missing=$(absent "$@")
[ -z "$missing" ] && exit 0

if [ "$(id -u)" != "0" ]; then
    echo "missing Debian packages: $missing; as root run: apt-get update && apt-get install -y $missing" >&2
    exit 1
fi

echo "installing Debian packages: $missing"
export DEBIAN_FRONTEND=noninteractive
if ! apt-get update -qq || ! apt-get install -y -qq $missing > /dev/null; then
    echo "apt-get could not install: $missing" >&2
    exit 1
fi

still=$(absent $missing)
if [ -n "$still" ]; then
    echo "still missing after apt-get install: $still" >&2
    exit 1
fi
