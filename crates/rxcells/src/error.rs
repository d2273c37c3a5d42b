use std::fmt;

/// A refused parameter names the kit rule or model bin that it breaks
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Error {
    Rule { rule: &'static str, detail: String },
    UnknownFlavour(String),
    View(String),
    Sizing(String),
    Netlist(String),
    Pending(String),
}

impl Error {
    pub fn rule(rule: &'static str, detail: impl Into<String>) -> Error {
        Error::Rule { rule, detail: detail.into() }
    }

    pub fn sizing(detail: impl Into<String>) -> Error {
        Error::Sizing(detail.into())
    }

    /// Rule name of a refused parameter
    pub fn rule_name(&self) -> Option<&'static str> {
        match self {
            Error::Rule { rule, .. } => Some(rule),
            _ => None,
        }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::Rule { rule, detail } => write!(f, "{rule}: {detail}"),
            Error::UnknownFlavour(name) => {
                write!(f, "unknown flavour '{name}' (known: nfet_01v8_lvt, nfet_03v3_nvt, pfet_01v8_lvt)")
            }
            Error::View(detail) => write!(f, "view: {detail}"),
            Error::Sizing(detail) => write!(f, "sizing: {detail}"),
            Error::Netlist(detail) => write!(f, "netlist: {detail}"),
            Error::Pending(detail) => write!(f, "pending: {detail}"),
        }
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;
