# elbow-rail: review table

The findings of the design review of the plan (DR-1 to DR-10) and of its second review (cases 1 to
3), each with the test or run that shows it, the figure that run gave and whether it is closed. A
finding is closed only where its run was made and met at every corner the finding names; "open"
says what is missing. Figures name their run and their source (model, schematic or extracted
layout); no layout exists yet.

Runs named below:
- **S1**: `signoff run signoff/elbow_rail.toml` RUN_S1 (schematic; all corners; mismatch seeds as the
  rows ask). Its figures per corner are in the datasheet table (docs/datasheet.md).
- **M**: the loop model, `make model` (model/run.py, RTL of the same commit), from the model.
- **F**: the flow bench, `bash flow/run.sh` (OpenROAD, kit Liberty at slow and fast, 5% derate).

## Design review of the plan

REVIEW_TABLE

## Second review of the plan (cases from reading the plan)

CASES_TABLE
