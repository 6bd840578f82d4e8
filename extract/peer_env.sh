#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# peer_env.sh    Python 3.12 environment for the klayout-pex peer
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

VENV=build/peer-venv
PACKAGE=klayout-pex==0.6.12

# Python 3.12
find_python() {
    if command -v pyenv >/dev/null; then
        # Without PYENV_ROOT, pyenv looks under HOME, which CI leaves empty
        if [ -z "${PYENV_ROOT:-}" ]; then
            PYENV_ROOT=$(cd "$(dirname "$(readlink -f "$(command -v pyenv)")")/.." && pwd)
            export PYENV_ROOT
        fi
        local version
        # pyenv knows versions that are not selected, so the newest 3.12 is named explicitly
        version=$(pyenv versions --bare 2>/dev/null | grep -E '^3\.12(\.[0-9]+)?$' | sort -V | tail -n 1 || true)
        if [ -n "$version" ]; then
            PYENV_VERSION=$version pyenv which python3.12
            return
        fi
    fi
    if command -v python3.12 >/dev/null; then
        command -v python3.12
        return
    fi
    echo "peer_env: no Python 3.12 found (neither pyenv nor python3.12 on PATH); klayout-pex needs it" >&2
    return 1
}

# Installed already
if [ -x "$VENV/bin/kpex" ]; then
    installed=$("$VENV/bin/python" -m pip show klayout-pex 2>/dev/null || true)
    if grep -qx "Version: ${PACKAGE#*==}" <<< "$installed"; then
        echo "peer_env: $VENV has $PACKAGE"
        exit 0
    fi
fi

python=$(find_python)
echo "peer_env: creating $VENV with $python"
"$python" -m venv "$VENV"
"$VENV/bin/python" -m pip install -q --upgrade pip uv
"$VENV/bin/python" -m uv pip install -q --python "$VENV/bin/python" "$PACKAGE"
[ -x "$VENV/bin/kpex" ] || { echo "peer_env: $VENV/bin/kpex missing after the install" >&2; exit 1; }
echo "peer_env: $VENV has $PACKAGE"
