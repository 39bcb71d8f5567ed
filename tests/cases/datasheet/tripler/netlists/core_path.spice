* core_path, extracted by Magic (test case: only this line is read)
