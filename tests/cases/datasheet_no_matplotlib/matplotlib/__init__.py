# stands in for a machine without matplotlib
raise ImportError("No module named 'matplotlib'")
