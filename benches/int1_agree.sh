# int1_agree: transistor first integrator against the model's on one recorded stimulus
set -e -o pipefail
root=$PWD

# the transistor run takes minutes, so a missing model fails first
for part in model/params.py build/model/int1_replay; do
    if [ ! -e "$root/$part" ]; then
        echo "int1_agree: $part is missing; make model builds it" >&2
        exit 1
    fi
done

cd "$SIGNOFF_DIR"
cp "$root/tests/cases/int1_agree_stimulus.txt" stimulus.txt

# transistor side, the corner's header and netlist placed under the deck's title line
{
    head -n 1 "$root/benches/int1_agree.sp"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    tail -n +2 "$root/benches/int1_agree.sp"
} > int1_agree.sp
ngspice -b int1_agree.sp > ngspice.log 2>&1
if grep -E -i "^(error|fatal)|timestep too small|aborted" ngspice.log; then
    exit 1
fi
python3 "$root/tools/int1_samples.py" trace.txt transistor.txt
sed -n 's/^Total analysis time (seconds) = *\([0-9.]*\).*/transistor_cpu_s = \1/p' ngspice.log

# model side
python3 "$root/model/params.py" params.txt
"$root/build/model/int1_replay" params.txt stimulus.txt model.txt

python3 "$root/tools/agree.py" transistor.txt model.txt
