//! Makefile inputs of the sweep and the sizer

use std::collections::BTreeSet;

/// Files of one Makefile variable, following references to other variables
fn listed(makefile: &str, name: &str) -> BTreeSet<String> {
    let mut text = String::new();
    let mut lines = makefile.lines();
    while let Some(line) = lines.next() {
        if let Some(rest) = line.strip_prefix(&format!("{name} := ")) {
            text = rest.to_string();
            while text.ends_with('\\') {
                text.pop();
                text += lines.next().expect("a continued line");
            }
        }
    }
    assert!(!text.is_empty(), "the Makefile sets no {name}");
    let mut files = BTreeSet::new();
    for word in text.split_whitespace() {
        match word.strip_prefix("$(").and_then(|w| w.strip_suffix(')')) {
            Some(inner) => files.extend(listed(makefile, inner)),
            None => {
                files.insert(word.to_string());
            }
        }
    }
    files
}

/// File of a module path such as `sizing::tables`, with the mod.rs of each folder on the way
fn module_files(path: &[String]) -> Vec<String> {
    let mut files = Vec::new();
    for depth in 1..=path.len() {
        let stem = format!("src/{}", path[..depth].join("/"));
        let folder = format!("{stem}/mod.rs");
        let single = format!("{stem}.rs");
        if std::path::Path::new(&folder).is_file() {
            files.push(folder);
        } else if std::path::Path::new(&single).is_file() {
            files.push(single);
            break;
        } else {
            break;
        }
    }
    files
}

/// Source files that the given modules (such as `sizing::tables`) use, through `crate::` paths, with lib.rs
fn closure(roots: &[&str]) -> BTreeSet<String> {
    let mut found: BTreeSet<String> = ["src/lib.rs".to_string()].into();
    let mut queue: Vec<String> = Vec::new();
    for root in roots {
        let path: Vec<String> = root.split("::").map(String::from).collect();
        let files = module_files(&path);
        assert!(!files.is_empty(), "cannot read the module {root}");
        queue.extend(files);
    }
    while let Some(file) = queue.pop() {
        if !found.insert(file.clone()) && file != "src/lib.rs" {
            continue;
        }
        let text = std::fs::read_to_string(&file).unwrap_or_else(|e| panic!("cannot read {file}: {e}"));
        for piece in text.split("crate::").skip(1) {
            let path: Vec<String> = piece
                .split("::")
                .map(|part| {
                    part.chars()
                        .take_while(|c| c.is_ascii_lowercase() || *c == '_')
                        .collect::<String>()
                })
                .take_while(|part| !part.is_empty())
                .collect();
            for module in module_files(&path) {
                if !found.contains(&module) {
                    queue.push(module);
                }
            }
        }
    }
    found
}

#[test]
fn sweep_and_sizing_list_every_source_they_run() {
    let makefile = std::fs::read_to_string("Makefile").unwrap();
    for (variable, roots) in [
        ("TABLE_SOURCES", vec!["sizing::tables"]),
        (
            "SIZE_SOURCES",
            vec![
                "sizing::cells",
                "sizing::tables",
                "sizing::switches",
                "sizing::stage",
                "sizing::opamp",
                "sizing::comparator",
                "sizing::kit_facts",
                "corners",
            ],
        ),
    ] {
        let files = listed(&makefile, variable);
        let needed = closure(&roots);
        println!("{variable}: {files:?}");
        for file in &files {
            assert!(
                std::path::Path::new(file).is_file(),
                "{variable} lists {file}, which is not there"
            );
        }
        let missing: Vec<&String> = needed.difference(&files).collect();
        assert!(missing.is_empty(), "{variable} leaves out {missing:?}");
    }
}

#[test]
#[should_panic(expected = "sets no ABSENT_SOURCES")]
fn an_unset_variable_is_refused() {
    listed("TABLE_SOURCES := src/tables.rs\n", "ABSENT_SOURCES");
}

#[test]
#[should_panic(expected = "cannot read")]
fn a_missing_root_is_refused() {
    closure(&["absent"]);
}
