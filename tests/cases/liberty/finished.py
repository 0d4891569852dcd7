"""Three finished cells on small grids"""
from elm_drive.characterised import Drive, FinishedCell, Grid, Recipe, Tables, Thresholds
from elm_drive.corners import Corner

CORNER = Corner("tt", "tt", 1.2, 25.0, {"vddio": 3.3})
THRESHOLDS = Thresholds(0.5, 0.2, 0.8)

SMALL = Grid(slews_ns=(0.1, 0.5), loads_pf=(0.01, 0.04), reference_slew_ns=0.1, reference_load_pf=0.04,
             settle_ns=10.0, max_step_ns=0.01)
BOARD = Grid(slews_ns=(0.1, 0.5), loads_pf=(10.0, 40.0), reference_slew_ns=0.5, reference_load_pf=10.0,
             settle_ns=30.0, max_step_ns=0.1, name="board")

SHIFTER = Recipe(inputs={"A": ("VDD", "VSS")},
                 outputs={"Y": ("A", "VDDIO", "VSSIO"), "YB": ("!A", "VDDIO", "VSSIO")},
                 supplies={"VDD": "vdd", "VSS": "0", "VDDIO": "vddio", "VSSIO": "0"}, grid=SMALL)

PULL_DOWN = Recipe(inputs={"DN": ("VDDIO", "VSSIO")}, outputs={"PAD": ("0", "VDDIO", "VSSIO")},
                   supplies={"VDDIO": "vddio", "VSSIO": "0", "NWB": "vddio"}, grid=BOARD,
                   three_state={"PAD": "!DN"}, inout=("PAD",), wells={"NWB": "nwell"})

PULL_UP = Recipe(inputs={"UPB": ("VDDIO", "VSSIO")}, outputs={"PAD": ("1", "VDDIO", "VSSIO")},
                 supplies={"VDDIO": "vddio", "VSSIO": "0", "NWB": "vddio"}, grid=BOARD,
                 three_state={"PAD": "UPB"}, inout=("PAD",), wells={"NWB": "nwell"},
                 static={"SL": ("VDDIO", "VSSIO")})

# case_ls files its leakage out of order, which the writer sorts
CELLS = [
    FinishedCell(
        cell="case_ls", corner=CORNER, recipe=SHIFTER, area=12.3456789,
        leakage={(("A", 1),): 2.5e-9, (("A", 0),): 1.25e-9},
        supplies={"VDD": 1.2, "VSS": 0.0, "VDDIO": 3.3, "VSSIO": 0.0},
        rails={"A": (0.0, 1.2), "Y": (0.0, 3.3), "YB": (0.0, 3.3)},
        pin_capacitance={"A": {"rise": 0.0021, "fall": 0.0019, "mean": 0.002}},
        offstate_capacitance={},
        tables=[
            Tables("A", "Y", "positive_unate",
                   {"rise": [[0.11, 0.14], [0.21, 0.24]], "fall": [[0.12, 0.15], [0.22, 0.25]]},
                   {"rise": [[0.031, 0.061], [0.041, 0.071]], "fall": [[0.032, 0.062], [0.042, 0.072]]}),
            Tables("A", "YB", "negative_unate",
                   {"rise": [[0.13, 0.16], [0.23, 0.26]], "fall": [[0.1234567, 0.17], [0.27, 0.28]]},
                   {"rise": [[0.033, 0.063], [0.043, 0.073]], "fall": [[0.034, 0.064], [0.044, 0.074]]}),
        ],
        energy={("A", "Y"): {"rise": [[0.51, 0.52], [0.53, 0.54]], "fall": [[0.41, 0.42], [0.43, 0.44]]}},
        input_energy={}, drives={}, precharge_s=1.0, precharge_release_ns=0.25),
    FinishedCell(
        cell="case_pd", corner=CORNER, recipe=PULL_DOWN, area=400.0,
        leakage={(("DN", 0),): 6e-12, (("DN", 1),): 7e-12},
        supplies={"VDDIO": 3.3, "VSSIO": 0.0, "NWB": 3.3},
        rails={"DN": (0.0, 3.3), "PAD": (0.0, 3.3)},
        pin_capacitance={"DN": {"rise": 0.007, "fall": 0.0066, "mean": 0.0068}},
        offstate_capacitance={"PAD": {"rise": 0.12, "fall": 0.11, "mean": 0.115}},
        tables=[
            Tables("DN", "PAD", "positive_unate", {"fall": [[1.1, 4.1], [1.5, 4.5]]},
                   {"fall": [[2.2, 8.2], [3.0, 9.0]]}, "three_state_enable"),
            Tables("DN", "PAD", "negative_unate", {"rise": [[0.5, 0.5], [0.6, 0.6]]},
                   {"rise": [[0.3, 0.3], [0.35, 0.35]]}, "three_state_disable"),
        ],
        energy={}, input_energy={"DN": {"rise": [6.25, 7.5], "fall": [0.5, 0.625]}},
        drives={"PAD": Drive("DN", 1, 0)}, precharge_s=1.0, precharge_release_ns=0.25),
    FinishedCell(
        cell="case_pu", corner=CORNER, recipe=PULL_UP, area=900.0,
        leakage={(("UPB", 0),): 2e-10, (("UPB", 1),): 6e-10},
        supplies={"VDDIO": 3.3, "VSSIO": 0.0, "NWB": 3.3},
        rails={"UPB": (0.0, 3.3), "PAD": (0.0, 3.3)},
        pin_capacitance={"UPB": {"rise": 0.0102, "fall": 0.0101, "mean": 0.01015},
                         "SL": {"rise": 0.0063, "fall": 0.0062, "mean": 0.00625}},
        offstate_capacitance={"PAD": {"rise": 0.27, "fall": 0.26, "mean": 0.265}},
        tables=[
            Tables("UPB", "PAD", "negative_unate", {"rise": [[3.4, 5.9], [3.6, 6.1]]},
                   {"rise": [[1.1, 2.6], [1.2, 2.7]]}, "three_state_enable"),
            Tables("UPB", "PAD", "positive_unate", {"fall": [[1.23, 1.23], [1.27, 1.27]]},
                   {"fall": [[0.42, 0.42], [0.41, 0.41]]}, "three_state_disable"),
        ],
        energy={}, input_energy={"UPB": {"rise": [15.5, 15.6], "fall": [63.2, 63.4]}},
        drives={"PAD": Drive("UPB", 0, 1)}, precharge_s=1.0, precharge_release_ns=0.25),
]
