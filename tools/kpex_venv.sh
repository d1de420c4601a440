#!/usr/bin/env bash
# makes the Python 3.12 venv that holds KPEX (klayout-pex runs on Python 3.12 only)
set -euo pipefail
venv=${1:?usage: kpex_venv.sh VENV_DIR}
version=0.6.12

python=$(command -v python3.12 2>/dev/null || true)
if [ -n "$python" ] && ! "$python" --version >/dev/null 2>&1; then
  python=
fi
if [ -z "$python" ] && command -v pyenv >/dev/null; then
  release=$(pyenv versions --bare | grep '^3\.12' | tail -n 1 || true)
  [ -n "$release" ] && python=$(PYENV_VERSION=$release pyenv which python3.12)
fi
[ -n "$python" ] || { echo "kpex_venv: no Python 3.12 found (python3.12 on PATH or a pyenv 3.12)" >&2; exit 1; }

rm -rf "$venv"
"$python" -m venv "$venv"
"$venv/bin/pip" install -q "klayout-pex==$version"
"$venv/bin/kpex" --version
