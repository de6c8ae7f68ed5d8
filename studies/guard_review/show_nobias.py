import pickle
from pathlib import Path
results, meta = pickle.load(open(Path(__file__).resolve().parent / "runs" / "tran_nobias.pkl", "rb"))
for name, (fig, data) in results.items():
    print("==", name, "OUT  GUARD  I(out) into stack+guard (nA)  I into guard input (pA)  I(VDD) uA")
    for k, v in enumerate(data["v-sweep"]):
        if k % 2 == 0 or k == len(data["v-sweep"]) - 1:
            print(f"{v:5.2f} {data['v(g)'][k]:7.3f} {data['iout'][k]*1e9:10.3f} {data['iin'][k]*1e12:9.2f} {-data['i(vdd)'][k]*1e6:8.3f}")
